quesar pre-charger alone, start-up from all nodes at 0 V with VDD ramped in 1 us
.include $ROOT/cells/quesar_precharge.spice

* SUPPLY AND RESERVOIR
VDD VDD 0 pwl(0 0 1u {vdd})
XC0 VDEC 0 cap_cmim w=63u l=63u
XC1 VDEC 0 cap_cmim w=63u l=63u

* CONTROLS (reset held, source off)
VCHG SCHG 0 pwl(0 0 1u {vdd})
XICHG CHG SCHG VDD 0 sg13g2_inv_1
XIRST RST 0 VDD 0 sg13g2_inv_1

* PRE-CHARGER, IB into the detector's input diode
XPRE VDD 0 VDEC CHG IB BRDY RST quesar_precharge
XMB0 IB IB 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
CBRDY BRDY 0 5f

.option method=gear reltol=1e-4
.control
save VDD BRDY IB @n.xmb0.nsg13_lv_nmos[ids]
tran 5n 20u uic
let ib = @n.xmb0.nsg13_lv_nmos[ids]
meas tran ibf avg ib from=15u to=20u
let tvdd = 1u
if ibf < 0.2u
  echo "error: bias did not start (IB below 0.2 uA)"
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
end
.endc
.end
