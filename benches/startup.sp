quesar pre-charger start-up from all nodes at 0 V with VDD ramped in 1 us
.include $ROOT/cells/quesar_precharge.spice
.include $ROOT/cells/quesar_xdet.spice

* SUPPLY, REFERENCE AND RESERVOIR
VDD VDD 0 pwl(0 0 1u {vdd})
VREFS VREFS 0 pwl(0 0 1u {vref})
RREF VREFS VREF 1k
XC0 VDEC 0 cap_cmim w=63u l=63u
XC1 VDEC 0 cap_cmim w=63u l=63u

* CONTROLS (reset held, detector idle)
VDETEN SDETEN 0 pwl(0 0 1u {vdd})
XIDETEN DETEN SDETEN VDD 0 sg13g2_inv_1
VARM SARM 0 pwl(0 0 1u {vdd})
XIARM ARM SARM VDD 0 sg13g2_inv_1
XIRST RST 0 VDD 0 sg13g2_inv_1

* PRE-CHARGER, loaded by the detector bias input
XPRE VDD 0 VDEC CHG IB BRDY RST quesar_precharge
XDET VDD 0 VDEC VREF IB DETEN ARM BRDY CHG PCD quesar_xdet
CPCD PCD 0 10f

.option method=gear reltol=1e-4
.control
save VDD BRDY IB @n.xdet.xmb0.nsg13_lv_nmos[ids]
+ @n.xpre.xmp1.nsg13_lv_pmos[vds] @n.xpre.xmp1.nsg13_lv_pmos[vdss]
+ @n.xpre.xmp2.nsg13_lv_pmos[vds] @n.xpre.xmp2.nsg13_lv_pmos[vdss]
+ @n.xpre.xmp3.nsg13_lv_pmos[vds] @n.xpre.xmp3.nsg13_lv_pmos[vdss]
+ @n.xpre.xmp4.nsg13_lv_pmos[vds] @n.xpre.xmp4.nsg13_lv_pmos[vdss]
+ @n.xpre.xmp5.nsg13_lv_pmos[vds] @n.xpre.xmp5.nsg13_lv_pmos[vdss]
+ @n.xpre.xmp6.nsg13_lv_pmos[vds] @n.xpre.xmp6.nsg13_lv_pmos[vdss]
+ @n.xpre.xmn1.nsg13_lv_nmos[vds] @n.xpre.xmn1.nsg13_lv_nmos[vdss]
+ @n.xpre.xmn2.nsg13_lv_nmos[vds] @n.xpre.xmn2.nsg13_lv_nmos[vdss]
+ @n.xpre.xmn3.nsg13_lv_nmos[vds] @n.xpre.xmn3.nsg13_lv_nmos[vdss]
+ @n.xpre.xmn4.nsg13_lv_nmos[vds] @n.xpre.xmn4.nsg13_lv_nmos[vdss]
+ @n.xpre.xmn5.nsg13_lv_nmos[vds] @n.xpre.xmn5.nsg13_lv_nmos[vdss]
+ @n.xpre.xmn6.nsg13_lv_nmos[vds] @n.xpre.xmn6.nsg13_lv_nmos[vdss]
tran 5n 20u uic
let ib = @n.xdet.xmb0.nsg13_lv_nmos[ids]
meas tran ibf avg ib from=15u to=20u
let tvdd = 1u
if ibf < 0.2u
* A bias that never starts is reported as the whole window after VDD is up, a lower bound that
* fails the row, rather than as no figure.
  let tstart = 19
  echo "bias did not start: IB below 0.2 uA at the end of the 19 us after VDD is up"
  echo "t_start_us = $&tstart"
else
  let hi = 1.1 * ibf
  let lo = 0.9 * ibf
  let thi = 0
  let tlo = 0
  let tbrdy = -1
  meas tran ibmax max ib from=0 to=20u
  if ibmax > hi
    meas tran thi when ib=hi cross=last
  end
  meas tran tlo when ib=lo cross=last
  meas tran tbrdy when BRDY=0.6 rise=1
  let tsettle = tlo
  if thi > tlo
    let tsettle = thi
  end
  let tstart = (tsettle - tvdd) * 1e6
  if tstart < 0
    let tstart = 0
  end
  let ibua = ibf * 1e6
  echo "t_start_us = $&tstart"
  echo "ib_ua = $&ibua"
  if tbrdy < 0
    echo "error: BRDY never rose"
  else
    let tready = (tbrdy - tvdd) * 1e6
    echo "t_brdy_us = $&tready"
  end

* SATURATION OF THE BIAS DEVICES
* Taken from the transient once the core runs: an operating point that fails to converge
* would silently fall back to a transient of its own.
  let vds_xmp1 = @n.xpre.xmp1.nsg13_lv_pmos[vds]
  let vdsat_xmp1 = abs(@n.xpre.xmp1.nsg13_lv_pmos[vdss])
  let vds_xmp2 = @n.xpre.xmp2.nsg13_lv_pmos[vds]
  let vdsat_xmp2 = abs(@n.xpre.xmp2.nsg13_lv_pmos[vdss])
  let vds_xmp3 = @n.xpre.xmp3.nsg13_lv_pmos[vds]
  let vdsat_xmp3 = abs(@n.xpre.xmp3.nsg13_lv_pmos[vdss])
  let vds_xmp4 = @n.xpre.xmp4.nsg13_lv_pmos[vds]
  let vdsat_xmp4 = abs(@n.xpre.xmp4.nsg13_lv_pmos[vdss])
  let vds_xmp5 = @n.xpre.xmp5.nsg13_lv_pmos[vds]
  let vdsat_xmp5 = abs(@n.xpre.xmp5.nsg13_lv_pmos[vdss])
  let vds_xmp6 = @n.xpre.xmp6.nsg13_lv_pmos[vds]
  let vdsat_xmp6 = abs(@n.xpre.xmp6.nsg13_lv_pmos[vdss])
  let vds_xmn1 = @n.xpre.xmn1.nsg13_lv_nmos[vds]
  let vdsat_xmn1 = abs(@n.xpre.xmn1.nsg13_lv_nmos[vdss])
  let vds_xmn2 = @n.xpre.xmn2.nsg13_lv_nmos[vds]
  let vdsat_xmn2 = abs(@n.xpre.xmn2.nsg13_lv_nmos[vdss])
  let vds_xmn3 = @n.xpre.xmn3.nsg13_lv_nmos[vds]
  let vdsat_xmn3 = abs(@n.xpre.xmn3.nsg13_lv_nmos[vdss])
  let vds_xmn4 = @n.xpre.xmn4.nsg13_lv_nmos[vds]
  let vdsat_xmn4 = abs(@n.xpre.xmn4.nsg13_lv_nmos[vdss])
  let vds_xmn5 = @n.xpre.xmn5.nsg13_lv_nmos[vds]
  let vdsat_xmn5 = abs(@n.xpre.xmn5.nsg13_lv_nmos[vdss])
  let vds_xmn6 = @n.xpre.xmn6.nsg13_lv_nmos[vds]
  let vdsat_xmn6 = abs(@n.xpre.xmn6.nsg13_lv_nmos[vdss])
  let tend = 19.9u
  let worst = 1e3
  foreach dev xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 xmn1 xmn2 xmn3 xmn4 xmn5 xmn6
    let vds = -1
    let vdsat = 1
    meas tran vds find vds_$dev at=tend
    meas tran vdsat find vdsat_$dev at=tend
    let vdsmv = vds * 1000
    let vdsatmv = vdsat * 1000
    echo "vds_mv_$dev = $&vdsmv"
    echo "vdsat_mv_$dev = $&vdsatmv"
    if vdsmv - vdsatmv < worst
      let worst = vdsmv - vdsatmv
    end
  end
  echo "sat_margin_mv = $&worst"
end
.endc
.end
