quesar VDEC at the sampling instant after one recharge from a 30 mV droop, drawn pair
.param droop=0.03
.param tstart=100n
.param tcycle=31.25n

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* RESERVOIR
* CDEC is drawn in the pair, so only its starting charge is set here.
.ic v(VDEC)={vref-droop}

* CONTROLS
* Sources are inverted because each drives its pin through a kit inverter.
VDETEN SDETEN 0 pwl(0 {vdd} {tstart-tcycle} {vdd} {tstart-tcycle+100p} 0 {tstart+20*tcycle} 0 {tstart+20*tcycle+100p} {vdd})
XIDETEN DETEN SDETEN VDD 0 sg13g2_inv_1
VARM SARM 0 pwl(0 {vdd} {tstart+tcycle} {vdd} {tstart+tcycle+100p} 0 {tstart+20*tcycle} 0 {tstart+20*tcycle+100p} {vdd})
XIARM ARM SARM VDD 0 sg13g2_inv_1
VRST SRST 0 {vdd}
XIRST RST SRST VDD 0 sg13g2_inv_1

* PRE-CHARGER, DETECTOR AND RESERVOIR
XPAIR VDD 0 VDEC VREF DETEN ARM RST CHG IB BRDY PCD quesar_pcd_pair
CPCD PCD 0 10f

* Start the bias in its operating state and the detector idle, as in the detector's own crossing deck.
.nodeset v(XPAIR.XPRE.ng)=0.3 v(XPAIR.XPRE.nc)=0.6 v(XPAIR.XPRE.su)=0 v(XPAIR.XPRE.rdy)=1 v(BRDY)=1
.nodeset v(XPAIR.XDET.detb)=1 v(XPAIR.XDET.armb)=1 v(XPAIR.XDET.en)=0 v(XPAIR.XDET.off)=0 v(XPAIR.XDET.offb)=1
.nodeset v(XPAIR.XDET.done)=0 v(XPAIR.XDET.qb)=1 v(CHG)=0 v(PCD)=0

.option method=gear reltol=1e-4
.control
save VDEC VREF CHG PCD BRDY VDD
tran 0.2n 730n
let half = VDD[0] / 2
let tsample = 100n + 20 * 31.25n
let tarm = 100n + 31.25n

* CHECKS
let ready = BRDY[0] / VDD[0]
let tcross = -1
let tfall = -1
let tpcd = -1
meas tran vstart find VDEC at=tarm
meas tran vpeak max VDEC from=tarm to=tsample
meas tran vref0 find VREF at=tarm
if vpeak > vref0
  meas tran tcross when VDEC=VREF rise=1
end
meas tran tfall when CHG=half fall=1
meas tran tpcd when PCD=half rise=1
if ready < 0.9
  echo "error: BRDY low at the start of the run"
else
  let start = (vref0 - vstart) * 1000
  if abs(start - 30) > 5
    echo "error: VDEC not 30 mV under VREF when ARM rises"
  else
    if tfall < tarm | tpcd < 0
      echo "error: no CHG pulse ending after ARM, or no PCD"
    else
      let tlate = tfall + 1n
      meas tran chgmax max CHG from=tlate to=tsample
      if chgmax > half
        echo "error: CHG rose again after it fell"
      end

* FIGURES
* A detector with a negative offset stops the source before VDEC reaches VREF: the delay is
* then not printed, and the ramp is taken where CHG falls.
      meas tran vs find VDEC at=tsample
      meas tran vr find VREF at=tsample
      let tsettle = tfall + 5n
      meas tran vo find VDEC at=tsettle
      meas tran vro find VREF at=tsettle
      let tref = tfall
      if tcross > 0
        let tref = tcross
      end
      let tb = tref - 1n
      let ta = tref + 1n
      meas tran va find VDEC at=ta
      meas tran vb find VDEC at=tb
      let offset = (vs - vr) * 1000
      let over = (vo - vro) * 1000
      let drift = offset - over
      let delay = (tfall - tcross) * 1e9
      let slope = (va - vb) * 500
      let done = (tpcd - 100n) * 1e9
      echo "offset_mv = $&offset"
      echo "overshoot_mv = $&over"
      echo "drift_mv = $&drift"
      if tcross > 0
        echo "delay_ns = $&delay"
      end
      echo "slope_mv_ns = $&slope"
      echo "t_done_ns = $&done"
    end
  end
end
.endc
.end
