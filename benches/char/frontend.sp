quesar front end: sampled and shared input, and the first DAC step, for the model

* TIMING
* VDD ramps from 0 so that the operating point is trivial, the boost capacitors charge with TRK
* low, then the input is tracked until 1 us; share in the first half cycle after it, first step at 1.04 us
.param tsample=1u thalf=15.625n tramp=100n ttrack=300n

VDD VDD 0 pwl(0 0 {tramp} {vdd})
VREFDEC VDEC 0 pwl(0 0 {tramp} {vref})

VTRK TRKS 0 pwl(0 0 {ttrack} 0 {ttrack+50p} {vdd} {tsample} {vdd} {tsample+50p} 0)
VTRKB TRKBS 0 pwl(0 0 {tramp} {vdd} {ttrack} {vdd} {ttrack+50p} 0 {tsample} 0 {tsample+50p} {vdd})
VSHR SHRS 0 pwl(0 0 {tsample} 0 {tsample+50p} {vdd} {tsample+thalf} {vdd} {tsample+thalf+50p} 0)
VSTEP STEPS 0 pwl(0 0 {tsample+40n} 0 {tsample+40n+50p} {vdd})
XBT TRK TRKS VDD 0 sg13g2_buf_1
XBTB TRKB TRKBS VDD 0 sg13g2_buf_1
XBS SHR SHRS VDD 0 sg13g2_buf_1
XBX STEP STEPS VDD 0 sg13g2_buf_1

* FRONT END
.subckt frontend VINP VINN TOPP TOPN TRK TRKB SHR STEP VDEC VDD
XSWP VINP TOPP TRK TRKB VDD 0 quesar_bootsw
XSWN VINN TOPN TRK TRKB VDD 0 quesar_bootsw
XSHP TOPP SHR TRK TRKB VDD 0 quesar_share
XSHN TOPN SHR TRK TRKB VDD 0 quesar_share
XDACP TOPP VDEC VDD 0 TRK TRKB STEP 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 quesar_cdac
XDACN TOPN VDEC VDD 0 TRK TRKB 0 0 0 0 0 0 0 0 STEP 0 0 0 0 0 0 0 0 0 quesar_cdac
XAUXP TOPP VDEC VDD 0 TRK TRKB 0 0 0 0 0 0 0 0 0 0 0 0 quesar_auxdac
XAUXN TOPN VDEC VDD 0 TRK TRKB 0 0 0 0 0 0 0 0 0 0 0 0 quesar_auxdac
XCMP TOPP TOPN 0 OUTP OUTN VDD 0 quesar_comp
.ends frontend

* three inputs at once
.param vneg=-0.784 vpos=0.784
VIP0 IP0 0 {0.6+vneg/2}
VIN0 IN0 0 {0.6-vneg/2}
RIP0 IP0 P0 100
RIN0 IN0 N0 100
X0 P0 N0 TP0 TN0 TRK TRKB SHR STEP VDEC VDD frontend
VIP1 IP1 0 0.6
VIN1 IN1 0 0.6
RIP1 IP1 P1 100
RIN1 IN1 N1 100
X1 P1 N1 TP1 TN1 TRK TRKB SHR STEP VDEC VDD frontend
VIP2 IP2 0 {0.6+vpos/2}
VIN2 IN2 0 {0.6-vpos/2}
RIP2 IP2 P2 100
RIN2 IN2 N2 100
X2 P2 N2 TP2 TN2 TRK TRKB SHR STEP VDEC VDD frontend

.control
save v(TP0) v(TN0) v(TP1) v(TN1) v(TP2) v(TN2) i(VREFDEC)
tran 1n 1.1u 0.9u uic
let diff0 = v(TP0) - v(TN0)
let cm0 = (v(TP0) + v(TN0)) / 2
meas tran track_diff_0 find diff0 at=0.999e-6
meas tran held_diff_0 find diff0 at=1.03e-6
meas tran held_cm_0 find cm0 at=1.03e-6
meas tran step_diff_0 find diff0 at=1.09e-6
echo "track_diff_0 = $&track_diff_0"
echo "held_diff_0 = $&held_diff_0"
echo "held_cm_0 = $&held_cm_0"
echo "step_diff_0 = $&step_diff_0"
let diff1 = v(TP1) - v(TN1)
let cm1 = (v(TP1) + v(TN1)) / 2
meas tran track_diff_1 find diff1 at=0.999e-6
meas tran held_diff_1 find diff1 at=1.03e-6
meas tran held_cm_1 find cm1 at=1.03e-6
meas tran step_diff_1 find diff1 at=1.09e-6
echo "track_diff_1 = $&track_diff_1"
echo "held_diff_1 = $&held_diff_1"
echo "held_cm_1 = $&held_cm_1"
echo "step_diff_1 = $&step_diff_1"
let diff2 = v(TP2) - v(TN2)
let cm2 = (v(TP2) + v(TN2)) / 2
meas tran track_diff_2 find diff2 at=0.999e-6
meas tran held_diff_2 find diff2 at=1.03e-6
meas tran held_cm_2 find cm2 at=1.03e-6
meas tran step_diff_2 find diff2 at=1.09e-6
echo "track_diff_2 = $&track_diff_2"
echo "held_diff_2 = $&held_diff_2"
echo "held_cm_2 = $&held_cm_2"
echo "step_diff_2 = $&step_diff_2"
* charge drawn from VDEC by the first step of the three copies
meas tran step_charge integ i(VREFDEC) from=1.039e-6 to=1.089e-6
echo "step_charge = $&step_charge"
.endc
.end
