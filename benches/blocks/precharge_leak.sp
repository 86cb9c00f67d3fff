quesar net leakage into VDEC with the source off and the detector idle
.include $ROOT/cells/quesar_precharge.spice
.include $ROOT/cells/quesar_xdet.spice

VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* VDEC held just above VREF, where it floats between pre-charge-done and sampling
VDEC VDEC 0 {vref+0.01}

* CONTROLS (CHG low through ARM low, RST low, DETEN low)
VDETEN SDETEN 0 {vdd}
XIDETEN DETEN SDETEN VDD 0 sg13g2_inv_1
VARM SARM 0 {vdd}
XIARM ARM SARM VDD 0 sg13g2_inv_1
VRST SRST 0 {vdd}
XIRST RST SRST VDD 0 sg13g2_inv_1

XPRE VDD 0 VDEC CHG IB BRDY RST quesar_precharge
XDET VDD 0 VDEC VREF IB DETEN ARM BRDY CHG PCD quesar_xdet
CPCD PCD 0 10f

.nodeset v(XPRE.ng)=0.3 v(XPRE.nc)=0.6 v(XPRE.su)=0 v(XPRE.rdy)=1 v(BRDY)=1

.option method=gear reltol=1e-4
.control
save VDEC BRDY CHG VDD @n.xpre.xmsw2.nsg13_lv_pmos[ids] @n.xpre.xmnd1.nsg13_lv_nmos[ids] vdec#branch
op
let ready = v(BRDY) / v(VDD)
if ready < 0.9
  echo "error: bias not started in the operating point"
else
* current into VDEC from the cell side is the negative of the source branch current
  let inet = vdec#branch * 1e9
  let isw = @n.xpre.xmsw2.nsg13_lv_pmos[ids] * 1e9
  let idis = @n.xpre.xmnd1.nsg13_lv_nmos[ids] * 1e9
  echo "leak_na = $&inet"
  echo "switch_na = $&isw"
  echo "discharge_na = $&idis"
end
.endc
.end
