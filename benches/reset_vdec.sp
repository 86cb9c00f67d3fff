quesar reset discharge of VDEC from above VREF, then the first frames after reset
.param tcycle=31.25n
.param trst0=100n
.param trst1=2.1u
.param tfirst=2.2u

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* RESERVOIR, left above VREF by leakage before the reset
XCDEC VDEC 0 quesar_cdec
.ic v(VDEC)=1.25

* CONTROLS (inverted sources through kit inverters)
VRST SRST 0 pwl(0 {vdd} {trst0} {vdd} {trst0+100p} 0 {trst1} 0 {trst1+100p} {vdd})
XIRST RST SRST VDD 0 sg13g2_inv_1
.param d0={tfirst-tcycle} d1={tfirst+20*tcycle} a0={tfirst+tcycle} a1={tfirst+20*tcycle}
VDETEN SDETEN 0 pulse({vdd} 0 {d0} 100p 100p {d1-d0} 1u)
XIDETEN DETEN SDETEN VDD 0 sg13g2_inv_1
VARM SARM 0 pulse({vdd} 0 {a0} 100p 100p {a1-a0} 1u)
XIARM ARM SARM VDD 0 sg13g2_inv_1

* PRE-CHARGER AND DETECTOR
XPRE VDD 0 VDEC CHG IB BRDY RST quesar_precharge
XDET VDD 0 VDEC VREF IB DETEN ARM BRDY CHG PCD quesar_xdet
CPCD PCD 0 10f

.nodeset v(XPRE.ng)=0.3 v(XPRE.nc)=0.6 v(XPRE.su)=0 v(XPRE.rdy)=1 v(BRDY)=1

.option method=gear reltol=1e-4
.control
save VDEC VREF VREFS CHG PCD BRDY VDD v(xpre.boostg)
tran 0.5n 4.1u
let half = VDD[0] / 2
let ready = BRDY[0] / VDD[0]
let tend = 2.1u
meas tran vrst find VDEC at=tend
let failed = 0
if ready < 0.9
  echo "error: BRDY low at the start of the run"
  let failed = 1
end

* PCD is never high while VDEC is below the reference source (the VREF pin itself is kicked
* when the detector turns off)
let early = (PCD gt half) and (VDEC lt VREFS)
meas tran nearly max early from=0 to=4.1u
if nearly > 0.5
  echo "error: PCD high with VDEC below VREF"
  let failed = 1
end

* first frame after reset
let ta = 2.2u + 31.25n
let tb = 2.2u + 625n
meas tran cmax max CHG from=ta to=tb
meas tran pmax max PCD from=ta to=tb
if cmax < half
  echo "error: no CHG pulse in the first frame after reset"
  let failed = 1
end
let first = 0
if pmax > half
  let first = 1
  let tp = -1
  let tx = -1
  meas tran tp when PCD=half rise=1 from=ta to=tb
  meas tran tx when VDEC=VREFS rise=1 from=ta to=tb
  if tx < ta | tp < tx
    echo "error: PCD before VDEC crossed VREF in the first frame"
    let failed = 1
  else
    let tdone = (tp - 2.2u) * 1e9
    echo "t_done_first_ns = $&tdone"
  end
end

* second frame, which must complete
let ta2 = ta + 1u
let tb2 = tb + 1u
meas tran pmax2 max PCD from=ta2 to=tb2
if pmax2 < half
  echo "error: no PCD in the second frame after reset"
  let failed = 1
else
  meas tran tp2 when PCD=half rise=1 from=ta2 to=tb2
  let tdone2 = (tp2 - 3.2u) * 1e9
end

* the boost leaves the source once VDEC passes about one NMOS threshold, and stays off after
meas tran tboost when v(xpre.boostg)=half rise=1 from=ta to=tb
meas tran vboost find VDEC at=tboost
meas tran boostmin min v(xpre.boostg) from=ta2 to=tb2
if boostmin < half
  echo "error: boost on in the second frame after reset"
  let failed = 1
end
if failed = 0
  let vr = vrst * 1000
  echo "vdec_reset_mv = $&vr"
  echo "first_frame_done = $&first"
  echo "t_done_second_ns = $&tdone2"
  let boostoff = vboost * 1000
  echo "boost_off_mv = $&boostoff"
end
.endc
.end
