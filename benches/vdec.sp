quesar VDEC at the sampling instant after one recharge from a 30 mV droop
.include $ROOT/cells/quesar_precharge.spice
.include $ROOT/cells/quesar_xdet.spice
.param droop=0.03
.param tstart=100n
.param tcycle=31.25n

* SUPPLY AND REFERENCE
* The detector has a supply source of its own so that its current can be read apart.
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* RESERVOIR
XC0 VDEC 0 cap_cmim w=63u l=63u
XC1 VDEC 0 cap_cmim w=63u l=63u
CW VDEC 0 25f
.ic v(VDEC)={vref-droop}

* CONTROLS
* Sources are inverted because each drives its pin through a kit inverter.
VDETEN SDETEN 0 pwl(0 {vdd} {tstart-tcycle} {vdd} {tstart-tcycle+100p} 0 {tstart+20*tcycle} 0 {tstart+20*tcycle+100p} {vdd})
XIDETEN DETEN SDETEN VDD 0 sg13g2_inv_1
VARM SARM 0 pwl(0 {vdd} {tstart+tcycle} {vdd} {tstart+tcycle+100p} 0 {tstart+20*tcycle} 0 {tstart+20*tcycle+100p} {vdd})
XIARM ARM SARM VDD 0 sg13g2_inv_1
VRST SRST 0 {vdd}
XIRST RST SRST VDD 0 sg13g2_inv_1

* PRE-CHARGER AND DETECTOR
XPRE VDD 0 VDEC CHG IB BRDY RST quesar_precharge
XDET VDDD 0 VDEC VREF IB DETEN ARM BRDY CHG PCD quesar_xdet
CPCD PCD 0 10f

* Start the bias in its operating state: the transient does not rerun the start-up.
.nodeset v(XPRE.ng)=0.3 v(XPRE.nc)=0.6 v(XPRE.su)=0 v(XPRE.rdy)=1 v(BRDY)=1

.option method=gear reltol=1e-4
* At ss_cold the operating point with the extracted blocks failed and the transient fallback
* dropped the .ic on VDEC, so the run charged VDEC from 0 V. A 1 Tohm shunt on every node lets
* it converge; at 0.8 V it draws under 1 pA, against nanoamperes of leakage on VDEC.
.option rshunt=1e12
.control
save VDEC VREF CHG PCD BRDY ARM DETEN VDD vdd#branch vddd#branch v(xdet.x1)
+ @n.xdet.xm1.nsg13_lv_nmos[vds] @n.xdet.xm1.nsg13_lv_nmos[vdss]
+ @n.xdet.xm2.nsg13_lv_nmos[vds] @n.xdet.xm2.nsg13_lv_nmos[vdss]
* Steps of at most 1 ns: against 0.2 ns the offset moved by 0.02 mV (tt, no mismatch) at a quarter
* of the CPU time, which the 60 mismatch samples of CI need.
tran 0.2n 730n 0 1n
let half = VDD[0] / 2
let tsample = 100n + 20 * 31.25n
let tarm = 100n + 31.25n

* CHECKS
let ready = BRDY[0] / VDD[0]
let tcross = -1
let tfall = -1
let tpcd = -1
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
  if tfall < tarm | tpcd < 0
    echo "error: no CHG pulse ending after ARM, or no PCD"
  else
    let tlate = tfall + 1n
    meas tran chgmax max CHG from=tlate to=tsample
    if chgmax > half
      echo "error: CHG rose again after it fell"
    end

* FIGURES
    meas tran vs find VDEC at=tsample
    meas tran vr find VREF at=tsample
    let tsettle = tfall + 5n
    meas tran vo find VDEC at=tsettle
    meas tran vro find VREF at=tsettle
* A detector with a negative offset stops the source before VDEC reaches VREF: the delay is
* then negative, and the ramp is taken where CHG falls if VDEC never reaches VREF.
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
    meas tran iidle avg vdd#branch from=10n to=60n
    meas tran ion avg vddd#branch from=100n to=130n
    let idle = -iidle * 1e6
    let on = -ion * 1e6
    echo "i_idle_ua = $&idle"
    echo "i_on_ua = $&on"

* DETECTOR POWER
* From DETEN (cycle 31) to the sampling instant, over one 1 us frame. The amplifier is off for
* the rest of the frame.
    let tdeten = 100n - 31.25n - 5n
    meas tran qdet integ vddd#branch from=tdeten to=tsample
    let pdet = -qdet * VDD[0] / 1u * 1e6
    echo "det_power_uw = $&pdet"

* FIRST STAGE AT THE CROSSING
    let tq = tref - 0.5n
    meas tran vx1 find v(xdet.x1) at=tq
    let drop = (VDD[0] - vx1) * 1000
    let sat1 = @n.xdet.xm1.nsg13_lv_nmos[vds] - @n.xdet.xm1.nsg13_lv_nmos[vdss]
    let sat2 = @n.xdet.xm2.nsg13_lv_nmos[vds] - @n.xdet.xm2.nsg13_lv_nmos[vdss]
    let m1 = -1
    let m2 = -1
    meas tran m1 find sat1 at=tq
    meas tran m2 find sat2 at=tq
    let pair = m1 * 1000
    if m2 < m1
      let pair = m2 * 1000
    end
    echo "load_drop_mv = $&drop"
    echo "pair_margin_mv = $&pair"
  end
end
.endc
.end
