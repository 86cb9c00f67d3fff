quesar pre-charge-done after the largest droop, drawn pair
* The first five frames of the pcd deck, with the pre-charger, the detector and the reservoir drawn
* under one top cell. The run ends one cycle after the third largest-droop frame samples: the end
* and mid-scale frames that follow in the sources are run in the pcd deck only.
* Frames after 2 that charge the reservoir from empty: +0.000 V, bits 01111111100; +0.000 V, bits 01111111100; +0.000 V, bits 01111111100; +0.784 V, bits 11110110111; -0.784 V, bits 00001001000; +0.000 V, bits 01111111100
.include $ROOT/cells/quesar_cdac.spice
.include $ROOT/cells/quesar_auxdac.spice
.include $ROOT/cells/quesar_bootsw.spice
.include $ROOT/cells/quesar_share.spice
.include $ROOT/cells/quesar_comp.spice
.include $ROOT/cells/quesar_drive_a.spice
.include $ROOT/cells/quesar_drive_b.spice

VDD VDD 0 pwl(0 0 0.5u {vdd})
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VIP IP 0 pwl(0 0.60000 2.062500e-06 0.60000 2.063500e-06 0.60000 3.062500e-06 0.60000 3.063500e-06 0.60000 4.062500e-06 0.60000 4.063500e-06 0.60000 5.062500e-06 0.60000 5.063500e-06 0.60000 6.062500e-06 0.60000 6.063500e-06 0.99200 7.062500e-06 0.99200 7.063500e-06 0.20800 8.062500e-06 0.20800 8.063500e-06 0.60000)
RIP IP VINP 100
VIN IN 0 pwl(0 0.60000 2.062500e-06 0.60000 2.063500e-06 0.60000 3.062500e-06 0.60000 3.063500e-06 0.60000 4.062500e-06 0.60000 4.063500e-06 0.60000 5.062500e-06 0.60000 5.063500e-06 0.60000 6.062500e-06 0.60000 6.063500e-06 0.20800 7.062500e-06 0.20800 7.063500e-06 0.99200 8.062500e-06 0.99200 8.063500e-06 0.60000)
RIN IN VINN 100

* LOGIC-LEVEL CONTROLS through kit buffers
VTRK STRK 0 pwl(0 0 1.062500e-06 0 1.062550e-06 {vdd} 1.687500e-06 {vdd} 1.687550e-06 0 2.062500e-06 0 2.062550e-06 {vdd} 2.687500e-06 {vdd} 2.687550e-06 0 3.062500e-06 0 3.062550e-06 {vdd} 3.687500e-06 {vdd} 3.687550e-06 0 4.062500e-06 0 4.062550e-06 {vdd} 4.687500e-06 {vdd} 4.687550e-06 0 5.062500e-06 0 5.062550e-06 {vdd} 5.687500e-06 {vdd} 5.687550e-06 0 6.062500e-06 0 6.062550e-06 {vdd} 6.687500e-06 {vdd} 6.687550e-06 0 7.062500e-06 0 7.062550e-06 {vdd} 7.687500e-06 {vdd} 7.687550e-06 0 8.062500e-06 0 8.062550e-06 {vdd} 8.687500e-06 {vdd} 8.687550e-06 0)
XBTRK TRK STRK VDD 0 sg13g2_buf_1
VARM SARM 0 pwl(0 0 1.093750e-06 0 1.093800e-06 {vdd} 1.687500e-06 {vdd} 1.687550e-06 0 2.093750e-06 0 2.093800e-06 {vdd} 2.687500e-06 {vdd} 2.687550e-06 0 3.093750e-06 0 3.093800e-06 {vdd} 3.687500e-06 {vdd} 3.687550e-06 0 4.093750e-06 0 4.093800e-06 {vdd} 4.687500e-06 {vdd} 4.687550e-06 0 5.093750e-06 0 5.093800e-06 {vdd} 5.687500e-06 {vdd} 5.687550e-06 0 6.093750e-06 0 6.093800e-06 {vdd} 6.687500e-06 {vdd} 6.687550e-06 0 7.093750e-06 0 7.093800e-06 {vdd} 7.687500e-06 {vdd} 7.687550e-06 0 8.093750e-06 0 8.093800e-06 {vdd} 8.687500e-06 {vdd} 8.687550e-06 0)
XBARM ARM SARM VDD 0 sg13g2_buf_1
* DETEN stays low until cycle 31 of the first frame, as the logic holds it through reset. The
* detector's off latch has no defined state if DETEN is already high while VDD comes up.
VDETEN SDETEN 0 pwl(0 0 1.031250e-06 0 1.031300e-06 {vdd} 1.687500e-06 {vdd} 1.687550e-06 0 2.031250e-06 0 2.031300e-06 {vdd} 2.687500e-06 {vdd} 2.687550e-06 0 3.031250e-06 0 3.031300e-06 {vdd} 3.687500e-06 {vdd} 3.687550e-06 0 4.031250e-06 0 4.031300e-06 {vdd} 4.687500e-06 {vdd} 4.687550e-06 0 5.031250e-06 0 5.031300e-06 {vdd} 5.687500e-06 {vdd} 5.687550e-06 0 6.031250e-06 0 6.031300e-06 {vdd} 6.687500e-06 {vdd} 6.687550e-06 0 7.031250e-06 0 7.031300e-06 {vdd} 7.687500e-06 {vdd} 7.687550e-06 0 8.031250e-06 0 8.031300e-06 {vdd} 8.687500e-06 {vdd} 8.687550e-06 0 9.031250e-06 0 9.031300e-06 {vdd})
XBDETEN DETEN SDETEN VDD 0 sg13g2_buf_1
VTRKB STRKB 0 pwl(0 0 0.000000e+00 0 5.000000e-11 {vdd} 1.062500e-06 {vdd} 1.062550e-06 0 1.687500e-06 0 1.687550e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 2.687500e-06 0 2.687550e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 3.687500e-06 0 3.687550e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 4.687500e-06 0 4.687550e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 5.687500e-06 0 5.687550e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 6.687500e-06 0 6.687550e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0 7.687500e-06 0 7.687550e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0 8.687500e-06 0 8.687550e-06 {vdd})
XBTRKB TRKB STRKB VDD 0 sg13g2_buf_1
VSHR SSHR 0 pwl(0 0 1.687500e-06 0 1.687550e-06 {vdd} 1.703125e-06 {vdd} 1.703175e-06 0 2.687500e-06 0 2.687550e-06 {vdd} 2.703125e-06 {vdd} 2.703175e-06 0 3.687500e-06 0 3.687550e-06 {vdd} 3.703125e-06 {vdd} 3.703175e-06 0 4.687500e-06 0 4.687550e-06 {vdd} 4.703125e-06 {vdd} 4.703175e-06 0 5.687500e-06 0 5.687550e-06 {vdd} 5.703125e-06 {vdd} 5.703175e-06 0 6.687500e-06 0 6.687550e-06 {vdd} 6.703125e-06 {vdd} 6.703175e-06 0 7.687500e-06 0 7.687550e-06 {vdd} 7.703125e-06 {vdd} 7.703175e-06 0 8.687500e-06 0 8.687550e-06 {vdd} 8.703125e-06 {vdd} 8.703175e-06 0)
XBSHR SHR SSHR VDD 0 sg13g2_buf_1
VDX0 SDX0 0 pwl(0 0 1.937500e-06 0 1.937550e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 2.937500e-06 0 2.937550e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 3.937500e-06 0 3.937550e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 4.937500e-06 0 4.937550e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 5.937500e-06 0 5.937550e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 7.937500e-06 0 7.937550e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0 8.937500e-06 0 8.937550e-06 {vdd} 9.062500e-06 {vdd} 9.062550e-06 0)
XBDX0 DX0 SDX0 VDD 0 sg13g2_buf_1
VDX1 SDX1 0 pwl(0 0 1.906250e-06 0 1.906300e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 2.906250e-06 0 2.906300e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 3.906250e-06 0 3.906300e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 4.906250e-06 0 4.906300e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 5.906250e-06 0 5.906300e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 6.906250e-06 0 6.906300e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0 8.906250e-06 0 8.906300e-06 {vdd} 9.062500e-06 {vdd} 9.062550e-06 0)
XBDX1 DX1 SDX1 VDD 0 sg13g2_buf_1
VDX2 SDX2 0 pwl(0 0 1.875000e-06 0 1.875050e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 2.875000e-06 0 2.875050e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 3.875000e-06 0 3.875050e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 4.875000e-06 0 4.875050e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 5.875000e-06 0 5.875050e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 6.875000e-06 0 6.875050e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0 8.875000e-06 0 8.875050e-06 {vdd} 9.062500e-06 {vdd} 9.062550e-06 0)
XBDX2 DX2 SDX2 VDD 0 sg13g2_buf_1
VDX3 SDX3 0 pwl(0 0 1.843750e-06 0 1.843800e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 2.843750e-06 0 2.843800e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 3.843750e-06 0 3.843800e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 4.843750e-06 0 4.843800e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 5.843750e-06 0 5.843800e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 7.843750e-06 0 7.843800e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0 8.843750e-06 0 8.843800e-06 {vdd} 9.062500e-06 {vdd} 9.062550e-06 0)
XBDX3 DX3 SDX3 VDD 0 sg13g2_buf_1
VDX4 SDX4 0 pwl(0 0 1.812500e-06 0 1.812550e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 2.812500e-06 0 2.812550e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 3.812500e-06 0 3.812550e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 4.812500e-06 0 4.812550e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 5.812500e-06 0 5.812550e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 6.812500e-06 0 6.812550e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0 8.812500e-06 0 8.812550e-06 {vdd} 9.062500e-06 {vdd} 9.062550e-06 0)
XBDX4 DX4 SDX4 VDD 0 sg13g2_buf_1
VDX5 SDX5 0 pwl(0 0 1.781250e-06 0 1.781300e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 2.781250e-06 0 2.781300e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 3.781250e-06 0 3.781300e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 4.781250e-06 0 4.781300e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 5.781250e-06 0 5.781300e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 6.781250e-06 0 6.781300e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0 8.781250e-06 0 8.781300e-06 {vdd} 9.062500e-06 {vdd} 9.062550e-06 0)
XBDX5 DX5 SDX5 VDD 0 sg13g2_buf_1
VDX6 SDX6 0 pwl(0 0 1.750000e-06 0 1.750050e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 2.750000e-06 0 2.750050e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 3.750000e-06 0 3.750050e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 4.750000e-06 0 4.750050e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 5.750000e-06 0 5.750050e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 6.750000e-06 0 6.750050e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0 8.750000e-06 0 8.750050e-06 {vdd} 9.062500e-06 {vdd} 9.062550e-06 0)
XBDX6 DX6 SDX6 VDD 0 sg13g2_buf_1
VDX7 SDX7 0 pwl(0 0 6.718750e-06 0 6.718800e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0)
XBDX7 DX7 SDX7 VDD 0 sg13g2_buf_1
VDY0 SDY0 0 pwl(0 0 6.937500e-06 0 6.937550e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0)
XBDY0 DY0 SDY0 VDD 0 sg13g2_buf_1
VDY1 SDY1 0 pwl(0 0 7.906250e-06 0 7.906300e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0)
XBDY1 DY1 SDY1 VDD 0 sg13g2_buf_1
VDY2 SDY2 0 pwl(0 0 7.875000e-06 0 7.875050e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0)
XBDY2 DY2 SDY2 VDD 0 sg13g2_buf_1
VDY3 SDY3 0 pwl(0 0 6.843750e-06 0 6.843800e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0)
XBDY3 DY3 SDY3 VDD 0 sg13g2_buf_1
VDY4 SDY4 0 pwl(0 0 7.812500e-06 0 7.812550e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0)
XBDY4 DY4 SDY4 VDD 0 sg13g2_buf_1
VDY5 SDY5 0 pwl(0 0 7.781250e-06 0 7.781300e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0)
XBDY5 DY5 SDY5 VDD 0 sg13g2_buf_1
VDY6 SDY6 0 pwl(0 0 7.750000e-06 0 7.750050e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0)
XBDY6 DY6 SDY6 VDD 0 sg13g2_buf_1
VDY7 SDY7 0 pwl(0 0 1.718750e-06 0 1.718800e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 2.718750e-06 0 2.718800e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 3.718750e-06 0 3.718800e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 4.718750e-06 0 4.718800e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 5.718750e-06 0 5.718800e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 7.718750e-06 0 7.718800e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0 8.718750e-06 0 8.718800e-06 {vdd} 9.062500e-06 {vdd} 9.062550e-06 0)
XBDY7 DY7 SDY7 VDD 0 sg13g2_buf_1
VMX1 SMX1 0 pwl(0 0 1.968750e-06 0 1.968800e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 2.968750e-06 0 2.968800e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 3.968750e-06 0 3.968800e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 4.968750e-06 0 4.968800e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 5.968750e-06 0 5.968800e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 6.968750e-06 0 6.968800e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0 8.968750e-06 0 8.968800e-06 {vdd} 9.062500e-06 {vdd} 9.062550e-06 0)
XBMX1 MX1 SMX1 VDD 0 sg13g2_buf_1
VMX0 SMX0 0 pwl(0 0 7.000000e-06 0 7.000050e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0)
XBMX0 MX0 SMX0 VDD 0 sg13g2_buf_1
VMY1 SMY1 0 pwl(0 0 7.968750e-06 0 7.968800e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0)
XBMY1 MY1 SMY1 VDD 0 sg13g2_buf_1
VMY0 SMY0 0 pwl(0 0 2.000000e-06 0 2.000050e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 3.000000e-06 0 3.000050e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 4.000000e-06 0 4.000050e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 5.000000e-06 0 5.000050e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 6.000000e-06 0 6.000050e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 8.000000e-06 0 8.000050e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0 9.000000e-06 0 9.000050e-06 {vdd} 9.062500e-06 {vdd} 9.062550e-06 0)
XBMY0 MY0 SMY0 VDD 0 sg13g2_buf_1
VAX0 SAX0 0 pwl(0 0 6.750000e-06 0 6.750050e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0)
XBAX0 AX0 SAX0 VDD 0 sg13g2_buf_1
VAX1 SAX1 0 pwl(0 0)
XBAX1 AX1 SAX1 VDD 0 sg13g2_buf_1
VAX2 SAX2 0 pwl(0 0 6.781250e-06 0 6.781300e-06 {vdd} 7.062500e-06 {vdd} 7.062550e-06 0)
XBAX2 AX2 SAX2 VDD 0 sg13g2_buf_1
VAX3 SAX3 0 pwl(0 0)
XBAX3 AX3 SAX3 VDD 0 sg13g2_buf_1
VAX4 SAX4 0 pwl(0 0 1.781250e-06 0 1.781300e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 2.781250e-06 0 2.781300e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 3.781250e-06 0 3.781300e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 4.781250e-06 0 4.781300e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 5.781250e-06 0 5.781300e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 8.781250e-06 0 8.781300e-06 {vdd} 9.062500e-06 {vdd} 9.062550e-06 0)
XBAX4 AX4 SAX4 VDD 0 sg13g2_buf_1
VAX5 SAX5 0 pwl(0 0)
XBAX5 AX5 SAX5 VDD 0 sg13g2_buf_1
VAY0 SAY0 0 pwl(0 0 7.750000e-06 0 7.750050e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0)
XBAY0 AY0 SAY0 VDD 0 sg13g2_buf_1
VAY1 SAY1 0 pwl(0 0 1.750000e-06 0 1.750050e-06 {vdd} 2.062500e-06 {vdd} 2.062550e-06 0 2.750000e-06 0 2.750050e-06 {vdd} 3.062500e-06 {vdd} 3.062550e-06 0 3.750000e-06 0 3.750050e-06 {vdd} 4.062500e-06 {vdd} 4.062550e-06 0 4.750000e-06 0 4.750050e-06 {vdd} 5.062500e-06 {vdd} 5.062550e-06 0 5.750000e-06 0 5.750050e-06 {vdd} 6.062500e-06 {vdd} 6.062550e-06 0 8.750000e-06 0 8.750050e-06 {vdd} 9.062500e-06 {vdd} 9.062550e-06 0)
XBAY1 AY1 SAY1 VDD 0 sg13g2_buf_1
VAY2 SAY2 0 pwl(0 0 7.781250e-06 0 7.781300e-06 {vdd} 8.062500e-06 {vdd} 8.062550e-06 0)
XBAY2 AY2 SAY2 VDD 0 sg13g2_buf_1
VAY3 SAY3 0 pwl(0 0)
XBAY3 AY3 SAY3 VDD 0 sg13g2_buf_1
VAY4 SAY4 0 pwl(0 0)
XBAY4 AY4 SAY4 VDD 0 sg13g2_buf_1
VAY5 SAY5 0 pwl(0 0)
XBAY5 AY5 SAY5 VDD 0 sg13g2_buf_1

* SAMPLING, DAC AND RESERVOIR
XSWP VINP TOPP TRK TRKB VDD 0 quesar_bootsw
XSWN VINN TOPN TRK TRKB VDD 0 quesar_bootsw
XSHP TOPP SHR TRK TRKB VDD 0 quesar_share
XSHN TOPN SHR TRK TRKB VDD 0 quesar_share
XDACP TOPP VDEC VDD 0 TRK TRKB DX7 DX6 DX5 DX4 DX3 DX2 DX1 DX0 DY7 DY6 DY5 DY4 DY3 DY2 DY1 DY0 MX1 MX0 quesar_cdac
XDACN TOPN VDEC VDD 0 TRK TRKB DY7 DY6 DY5 DY4 DY3 DY2 DY1 DY0 DX7 DX6 DX5 DX4 DX3 DX2 DX1 DX0 MY1 MY0 quesar_cdac
XAUXP TOPP VDEC VDD 0 TRK TRKB AX12 AX11 AX10 AX9 AX8 AX7 AX6 AX5 AX4 AX3 AX2 AX1 AX0
+ AY12 AY11 AY10 AY9 AY8 AY7 AY6 AY5 AY4 AY3 AY2 AY1 AY0 quesar_auxdac
XAUXN TOPN VDEC VDD 0 TRK TRKB AY12 AY11 AY10 AY9 AY8 AY7 AY6 AY5 AY4 AY3 AY2 AY1 AY0
+ AX12 AX11 AX10 AX9 AX8 AX7 AX6 AX5 AX4 AX3 AX2 AX1 AX0 quesar_auxdac
XCMP TOPP TOPN 0 OUTP OUTN VDD 0 quesar_comp
XPAIR VDD 0 VDEC VREF DETEN ARM 0 CHG IB BRDY PCD quesar_pcd_pair
CLPCD PCD 0 10f

.control
save v(VDEC) v(PCD) v(CHG) v(TRK) v(VREF) v(VDD)
* steps of at most 4 ns, as in the model's block frames: most of a frame is quiet tracking
tran 1n 5.718750e-06 0 4n uic
let half = maximum(v(VDD)) / 2
meas tran pcd0 when v(PCD)=$&half rise=1 from=3.062500e-06 to=3.687500e-06
meas tran chg0 when v(CHG)=$&half rise=1 from=3.062500e-06 to=3.687500e-06
meas tran chglast0 when v(CHG)=$&half rise=last from=3.062500e-06 to=3.687500e-06
meas tran cross0 when v(VDEC)=v(VREF) rise=1 from=3.062500e-06 to=3.687500e-06
meas tran stop0 when v(CHG)=$&half fall=last from=3.062500e-06 to=3.687500e-06
meas tran top0 max v(VDEC) from=3.062500e-06 to=3.687500e-06
meas tran low0 min v(VDEC) from=3.062500e-06 to=3.687500e-06
meas tran held0 find v(VDEC) at=3.687500e-06
meas tran ref0 find v(VREF) at=3.687500e-06
let done0 = (pcd0 - 3.062500e-06) * 1e9
let over0 = (top0 - ref0) * 1e3
let delay0 = (stop0 - cross0) * 1e9
let droop0 = (ref0 - low0) * 1e3
let offset0 = (held0 - ref0) * 1e3
echo "t_done_ns = $&done0"
echo "frame0_droop_mv = $&droop0"
echo "frame0_overshoot_mv = $&over0"
echo "frame0_delay_ns = $&delay0"
echo "frame0_vdec_offset_mv = $&offset0"
let pulses0 = 1 + (abs(chglast0 - chg0) gt 1e-12)
echo "chg_pulses = $&pulses0"
meas tran pcd1 when v(PCD)=$&half rise=1 from=4.062500e-06 to=4.687500e-06
meas tran chg1 when v(CHG)=$&half rise=1 from=4.062500e-06 to=4.687500e-06
meas tran chglast1 when v(CHG)=$&half rise=last from=4.062500e-06 to=4.687500e-06
meas tran cross1 when v(VDEC)=v(VREF) rise=1 from=4.062500e-06 to=4.687500e-06
meas tran stop1 when v(CHG)=$&half fall=last from=4.062500e-06 to=4.687500e-06
meas tran top1 max v(VDEC) from=4.062500e-06 to=4.687500e-06
meas tran low1 min v(VDEC) from=4.062500e-06 to=4.687500e-06
meas tran held1 find v(VDEC) at=4.687500e-06
meas tran ref1 find v(VREF) at=4.687500e-06
let done1 = (pcd1 - 4.062500e-06) * 1e9
let over1 = (top1 - ref1) * 1e3
let delay1 = (stop1 - cross1) * 1e9
let droop1 = (ref1 - low1) * 1e3
let offset1 = (held1 - ref1) * 1e3
echo "t_done_ns = $&done1"
echo "frame1_droop_mv = $&droop1"
echo "frame1_overshoot_mv = $&over1"
echo "frame1_delay_ns = $&delay1"
echo "frame1_vdec_offset_mv = $&offset1"
let pulses1 = 1 + (abs(chglast1 - chg1) gt 1e-12)
echo "chg_pulses = $&pulses1"
meas tran pcd2 when v(PCD)=$&half rise=1 from=5.062500e-06 to=5.687500e-06
meas tran chg2 when v(CHG)=$&half rise=1 from=5.062500e-06 to=5.687500e-06
meas tran chglast2 when v(CHG)=$&half rise=last from=5.062500e-06 to=5.687500e-06
meas tran cross2 when v(VDEC)=v(VREF) rise=1 from=5.062500e-06 to=5.687500e-06
meas tran stop2 when v(CHG)=$&half fall=last from=5.062500e-06 to=5.687500e-06
meas tran top2 max v(VDEC) from=5.062500e-06 to=5.687500e-06
meas tran low2 min v(VDEC) from=5.062500e-06 to=5.687500e-06
meas tran held2 find v(VDEC) at=5.687500e-06
meas tran ref2 find v(VREF) at=5.687500e-06
let done2 = (pcd2 - 5.062500e-06) * 1e9
let over2 = (top2 - ref2) * 1e3
let delay2 = (stop2 - cross2) * 1e9
let droop2 = (ref2 - low2) * 1e3
let offset2 = (held2 - ref2) * 1e3
echo "t_done_ns = $&done2"
echo "frame2_droop_mv = $&droop2"
echo "frame2_overshoot_mv = $&over2"
echo "frame2_delay_ns = $&delay2"
echo "frame2_vdec_offset_mv = $&offset2"
let pulses2 = 1 + (abs(chglast2 - chg2) gt 1e-12)
echo "chg_pulses = $&pulses2"
compose repeated values $&held0 $&held1 $&held2
let spread = (maximum(repeated) - minimum(repeated)) * 1e3
echo "repeat_spread_mv = $&spread"
.endc
.end
