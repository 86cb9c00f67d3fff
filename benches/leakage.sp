quesar net leakage into VDEC while it floats between pre-charge-done and sampling
* The pre-charger's source is off, the detector idle, and both DAC sides and auxiliary arrays sit
* in their tracking state with every control low, their top plates on the tracked input.

VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* VDEC held just above VREF
VDEC VDEC 0 {vref+0.01}

* CONTROLS (CHG low through ARM low, RST low, DETEN low, tracking)
VDETEN SDETEN 0 {vdd}
XIDETEN DETEN SDETEN VDD 0 sg13g2_inv_1
VARM SARM 0 {vdd}
XIARM ARM SARM VDD 0 sg13g2_inv_1
VRST SRST 0 {vdd}
XIRST RST SRST VDD 0 sg13g2_inv_1
VTRK STRK 0 0
XITRK TRK STRK VDD 0 sg13g2_inv_1
VTRKB STRKB 0 {vdd}
XITRKB TRKB STRKB VDD 0 sg13g2_inv_1
VCTL SCTL 0 {vdd}
XICTL CTL SCTL VDD 0 sg13g2_inv_1

* RESERVOIR BLOCKS
XPRE VDD 0 VDEC CHG IB BRDY RST quesar_precharge
XDET VDD 0 VDEC VREF IB DETEN ARM BRDY CHG PCD quesar_xdet
CPCD PCD 0 10f

* ARRAYS, top plates on the tracked input at mid-scale
VTOP TOP 0 0.6
XDACP TOP VDEC VDD 0 TRK TRKB CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL quesar_cdac
XDACN TOP VDEC VDD 0 TRK TRKB CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL quesar_cdac
XAUXP TOP VDEC VDD 0 TRK TRKB CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL quesar_auxdac
XAUXN TOP VDEC VDD 0 TRK TRKB CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL CTL quesar_auxdac

.nodeset v(XPRE.ng)=0.3 v(XPRE.nc)=0.6 v(XPRE.su)=0 v(XPRE.rdy)=1 v(BRDY)=1

.control
op
let ready = v(BRDY) / v(VDD)
if ready < 0.9
  echo "error: bias not started in the operating point"
else
* the source's branch current is positive when the blocks push current into VDEC
  let inet = vdec#branch * 1e9
  let imag = abs(inet)
  echo "leak_signed_na = $&inet"
  echo "leak_na = $&imag"
end
.endc
.end
