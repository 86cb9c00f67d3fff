quesar recharge over three frames of the largest droop and three of the smallest
.include $ROOT/cells/quesar_precharge.spice
.include $ROOT/cells/quesar_xdet.spice
.param tcycle=31.25n
.param tframe=1u
.param tfirst=100n

* DROOP
* A cap_cmim discharged to VSS during tracking and shared with VDEC during the conversion
* removes charge as the DAC does. 0.71 pF takes 45 mV and 0.387 pF takes 25 mV from 12 pF.
.subckt droop VDEC VSS SHARE SHAREB CLEAR VDD cd=0.5p
XC top VSS cap_cmim w={sqrt(cd/1.5e-15)*1e-6} l={sqrt(cd/1.5e-15)*1e-6}
XSN VDEC SHARE top VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP VDEC SHAREB top VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCL top CLEAR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* RESERVOIR, 45 mV below VREF at the start
XC0 VDEC 0 cap_cmim w=63u l=63u
XC1 VDEC 0 cap_cmim w=63u l=63u
CW VDEC 0 25f
.ic v(VDEC)={vref-0.045}

* FRAME CONTROLS
* Every source is inverted and drives its pin through a kit inverter with 100 ps edges.
* DETEN cycles 31 to 20, ARM cycles 1 to 20, droop sharing cycles 21 to 29, clear cycles 2 to 12.
.param d0={tfirst-tcycle} d1={tfirst+20*tcycle}
.param a0={tfirst+tcycle} a1={tfirst+20*tcycle}
VDETEN SDETEN 0 pulse({vdd} 0 {d0} 100p 100p {d1-d0} {tframe})
XIDETEN DETEN SDETEN VDD 0 sg13g2_inv_1
VARM SARM 0 pulse({vdd} 0 {a0} 100p 100p {a1-a0} {tframe})
XIARM ARM SARM VDD 0 sg13g2_inv_1
VRST SRST 0 {vdd}
XIRST RST SRST VDD 0 sg13g2_inv_1
.param s0={tfirst+21*tcycle} sw={8*tcycle}
VSHL SSHL 0 pwl(0 {vdd} {s0} {vdd} {s0+100p} 0 {s0+sw} 0 {s0+sw+100p} {vdd} {s0+tframe} {vdd} {s0+tframe+100p} 0 {s0+tframe+sw} 0 {s0+tframe+sw+100p} {vdd})
XISHL SHL SSHL VDD 0 sg13g2_inv_1
XISHLB SHLB SHL VDD 0 sg13g2_inv_1
VSHS SSHS 0 pwl(0 {vdd} {s0+2*tframe} {vdd} {s0+2*tframe+100p} 0 {s0+2*tframe+sw} 0 {s0+2*tframe+sw+100p} {vdd} {s0+3*tframe} {vdd} {s0+3*tframe+100p} 0 {s0+3*tframe+sw} 0 {s0+3*tframe+sw+100p} {vdd} {s0+4*tframe} {vdd} {s0+4*tframe+100p} 0 {s0+4*tframe+sw} 0 {s0+4*tframe+sw+100p} {vdd})
XISHS SHS SSHS VDD 0 sg13g2_inv_1
XISHSB SHSB SHS VDD 0 sg13g2_inv_1
* The dump capacitors are cleared from the start so that no node floats in the operating point.
VCLR SCLR 0 pwl(0 0 {tfirst+12*tcycle} 0 {tfirst+12*tcycle+100p} {vdd} {tfirst+2*tcycle+1*tframe} {vdd} {tfirst+2*tcycle+1*tframe+100p} 0 {tfirst+12*tcycle+1*tframe} 0 {tfirst+12*tcycle+1*tframe+100p} {vdd} {tfirst+2*tcycle+2*tframe} {vdd} {tfirst+2*tcycle+2*tframe+100p} 0 {tfirst+12*tcycle+2*tframe} 0 {tfirst+12*tcycle+2*tframe+100p} {vdd} {tfirst+2*tcycle+3*tframe} {vdd} {tfirst+2*tcycle+3*tframe+100p} 0 {tfirst+12*tcycle+3*tframe} 0 {tfirst+12*tcycle+3*tframe+100p} {vdd} {tfirst+2*tcycle+4*tframe} {vdd} {tfirst+2*tcycle+4*tframe+100p} 0 {tfirst+12*tcycle+4*tframe} 0 {tfirst+12*tcycle+4*tframe+100p} {vdd} {tfirst+2*tcycle+5*tframe} {vdd} {tfirst+2*tcycle+5*tframe+100p} 0 {tfirst+12*tcycle+5*tframe} 0 {tfirst+12*tcycle+5*tframe+100p} {vdd})
XICLR CLR SCLR VDD 0 sg13g2_inv_1
XDL VDEC 0 SHL SHLB CLR VDD droop cd=0.71p
XDS VDEC 0 SHS SHSB CLR VDD droop cd=0.387p

* PRE-CHARGER AND DETECTOR
XPRE VDD 0 VDEC CHG IB BRDY RST quesar_precharge
XDET VDD 0 VDEC VREF IB DETEN ARM BRDY CHG PCD quesar_xdet
CPCD PCD 0 10f

.nodeset v(XPRE.ng)=0.3 v(XPRE.nc)=0.6 v(XPRE.su)=0 v(XPRE.rdy)=1 v(BRDY)=1

.option method=gear reltol=1e-4
.control
save VDEC VREF CHG PCD BRDY VDD
tran 0.2n 6.1u
let half = VDD[0] / 2
let ready = BRDY[0] / VDD[0]
let failed = 0
if ready < 0.9
  echo "error: BRDY low at the start of the run"
  let failed = 1
end
let vmin = 1e3
let vmax = -1e3
let vmin45 = 1e3
let vmax45 = -1e3
let vmin25 = 1e3
let vmax25 = -1e3
let dmax = 0
let omax = 0
foreach k 0 1 2 3 4 5
  let t0 = 100n + $k * 1u
  let ta = t0 + 31.25n
  let tb = t0 + 625n
  meas tran cmax max CHG from=ta to=tb
  if cmax < half
    echo "error: no CHG pulse in frame $k"
    let failed = 1
  else
    let tf = -1
    let tx = -1
    meas tran tf when CHG=half fall=1 from=ta to=tb
    meas tran vpeak max VDEC from=ta to=tb
    meas tran vref0 find VREF at=ta
    if vpeak > vref0
      meas tran tx when VDEC=VREF rise=1 from=ta to=tb
    end
    if tf < ta | tx < ta
      echo "error: CHG did not fall, or VDEC never reached VREF, in frame $k"
      let failed = 1
    else
      let tl = tf + 1n
      meas tran cafter max CHG from=tl to=tb
      if cafter > half
        echo "error: a second CHG pulse in frame $k"
        let failed = 1
      end
      let ts = tf + 5n
      meas tran vo find VDEC at=ts
      meas tran vro find VREF at=ts
      meas tran vs find VDEC at=tb
      meas tran vr find VREF at=tb
      let off = (vs - vr) * 1000
      let over = (vo - vro) * 1000
      let del = (tf - tx) * 1e9
      echo "vdec_mv_$k = $&off"
      echo "overshoot_mv_$k = $&over"
      echo "delay_ns_$k = $&del"
      if off < vmin
        let vmin = off
      end
      if off > vmax
        let vmax = off
      end
      if $k < 3
        if off < vmin45
          let vmin45 = off
        end
        if off > vmax45
          let vmax45 = off
        end
      else
        if off < vmin25
          let vmin25 = off
        end
        if off > vmax25
          let vmax25 = off
        end
      end
      if del > dmax
        let dmax = del
      end
      if over > omax
        let omax = over
      end
    end
  end
end
if failed = 0
  let spread = vmax - vmin
  let spread45 = vmax45 - vmin45
  let spread25 = vmax25 - vmin25
  echo "spread_mv = $&spread"
  echo "spread45_mv = $&spread45"
  echo "spread25_mv = $&spread25"
  echo "overshoot_max_mv = $&omax"
  echo "delay_max_ns = $&dmax"
end
.endc
.end
