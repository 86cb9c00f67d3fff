quesar sampling front end: terminal voltages of every device over track and hold frames
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}

* CONTROLS through kit inverters
* Frames of 1 us: tracking from 100 ns for 625 ns, sampling edge, 375 ns of hold. SHR is high for
* the half cycle after the sampling edge, as the logic makes it.
VTRK strk 0 pulse({vdd} 0 100n 100p 100p 624.9n 1u)
XITRK trk strk vdd 0 sg13g2_inv_1
VTRKB strkb 0 pulse(0 {vdd} 100n 100p 100p 624.9n 1u)
XITRKB trkb strkb vdd 0 sg13g2_inv_1
VSHR sshr 0 pulse({vdd} 0 725n 100p 100p 15.525n 1u)
XISHR shr sshr vdd 0 sg13g2_inv_1
CWTRK trk 0 12f
CWTRKB trkb 0 12f
CWSHR shr 0 6f

* INPUT
* Tracked levels 0.6, 1.0, 0.2, 1.0 and 0.6 V. 30 ns after each sampling edge the source moves
* to the next level, so every hold also sees the input at the far end of the range.
VSRC src 0 pwl(0 0.6 755n 0.6 756n 1.0 1755n 1.0 1756n 0.2 2755n 0.2 2756n 1.0 3755n 1.0
+ 3756n 0.6 4755n 0.6 4756n 0.2)
RSRC src vin 100

* FRONT END AND ITS LOAD
* The DAC top plate is a 0.6 pF cap_cmim, and the share cell sits on it as in the top cell.
XDUT vin top trk trkb vdd 0 quesar_bootsw
XSHR top shr trk trkb vdd 0 quesar_share
XCT top 0 cap_cmim w=20u l=20u
CWTOP top 0 5f
.ic v(top)=0.6

.control
save v(vdd) v(vin) v(top) v(trk) v(trkb) v(shr) v(strk) v(strkb) v(sshr)
+ v(xdut.g) v(xdut.t) v(xdut.b) v(xdut.n) v(xdut.m) v(xdut.k) v(xdut.trki) v(xdut.trk2) v(xdut.trkbn)
+ v(xdut.bp) v(xdut.bdrv)
+ v(xshr.x) v(xshr.d1) v(xshr.d2) v(xshr.sb) v(xshr.en) v(xshr.ep) v(xshr.enb)
tran 20p 5.1u 0 50p

define mx(first_arg, second_arg) (first_arg + second_arg + abs(first_arg - second_arg)) / 2
define peak(node_a, node_b) vecmax(abs(node_a - node_b))
define across(node_d, node_g, node_s) mx(mx(peak(node_d, node_g), peak(node_g, node_s)), peak(node_d, node_s))

let zero = 0 * v(vdd)
let vd = v(vdd)
let vi = v(vin)
let vt = v(top)
let vtrk = v(trk)
let vtrkb = v(trkb)
let vshr = v(shr)
let ng = v(xdut.g)
let nt = v(xdut.t)
let nb = v(xdut.b)
let nn = v(xdut.n)
let nm = v(xdut.m)
let nk = v(xdut.k)
let ntrki = v(xdut.trki)
let ntrk2 = v(xdut.trk2)
let ntrkbn = v(xdut.trkbn)
let nbp = v(xdut.bp)
let nbdrv = v(xdut.bdrv)
let nx = v(xshr.x)
let nd1 = v(xshr.d1)
let nd2 = v(xshr.d2)
let nsb = v(xshr.sb)
let nen = v(xshr.en)
let nep = v(xshr.ep)
let nenb = v(xshr.enb)

* GATE, DRAIN AND SOURCE
* One entry per device in the order of the names: drain to source and the larger of gate to source
* and gate to drain for a MOS, the voltage across its plates for a capacitor.
set names = ( xdut.xms xdut.xcb xdut.xmb1 xdut.xmbd xdut.xmc xdut.xmtg xdut.xmnt xdut.xmns
+ xdut.xmnb xdut.xmgt xdut.xmgc xdut.xmgd xdut.xmgk xdut.xi1n xdut.xi1p xdut.xi2n xdut.xi2p
+ xdut.xct2 xdut.xi3n xdut.xi3p xdut.xo1p xdut.xo2p xdut.xo1n xdut.xo2n xshr.xcx xshr.xmpre
+ xshr.xmd1n xshr.xmd1p xshr.xcd1 xshr.xmd2n xshr.xmd2p xshr.xcd2 xshr.xmsbn xshr.xmsbp
+ xshr.xmen1 xshr.xmen2 xshr.xmep1 xshr.xmep2 xshr.xmenbn xshr.xmenbp xshr.xmsn xshr.xmsp
+ xdut.xmgkb xdut.xck xdut.xcbp )
let stress = vector(45)
let vds = 0 * vector(45)
let vgate = 0 * vector(45)
let vcap = 0 * vector(45)
let vds[0] = peak(vt, vi)
let vgate[0] = mx(peak(vt, ng), peak(ng, vi))
let stress[0] = mx(vds[0], vgate[0])
let vcap[1] = peak(nt, nb)
let stress[1] = vcap[1]
let vds[2] = peak(nb, vi)
let vgate[2] = mx(peak(nb, ng), peak(ng, vi))
let stress[2] = mx(vds[2], vgate[2])
let vds[3] = peak(nb, zero)
let vgate[3] = mx(peak(nb, nbdrv), peak(nbdrv, zero))
let stress[3] = mx(vds[3], vgate[3])
let vds[4] = peak(vd, nt)
let vgate[4] = mx(peak(vd, ng), peak(ng, nt))
let stress[4] = mx(vds[4], vgate[4])
let vds[5] = peak(ng, nt)
let vgate[5] = mx(peak(ng, nn), peak(nn, nt))
let stress[5] = mx(vds[5], vgate[5])
let vds[6] = peak(nn, nt)
let vgate[6] = mx(peak(nn, ng), peak(ng, nt))
let stress[6] = mx(vds[6], vgate[6])
let vds[7] = peak(nn, nb)
let vgate[7] = mx(peak(nn, vtrk), peak(vtrk, nb))
let stress[7] = mx(vds[7], vgate[7])
let vds[8] = peak(nn, nb)
let vgate[8] = mx(peak(nn, ng), peak(ng, nb))
let stress[8] = mx(vds[8], vgate[8])
let vds[9] = peak(ng, nm)
let vgate[9] = mx(peak(ng, nt), peak(nt, nm))
let stress[9] = mx(vds[9], vgate[9])
let vds[10] = peak(nm, nk)
let vgate[10] = mx(peak(nm, vd), peak(vd, nk))
let stress[10] = mx(vds[10], vgate[10])
let vds[11] = peak(nk, zero)
let vgate[11] = mx(peak(nk, ntrki), peak(ntrki, zero))
let stress[11] = mx(vds[11], vgate[11])
let vds[12] = peak(nk, vd)
let vgate[12] = mx(peak(nk, ntrki), peak(ntrki, vd))
let stress[12] = mx(vds[12], vgate[12])
let vds[13] = peak(ntrki, zero)
let vgate[13] = mx(peak(ntrki, vtrk), peak(vtrk, zero))
let stress[13] = mx(vds[13], vgate[13])
let vds[14] = peak(ntrki, vd)
let vgate[14] = mx(peak(ntrki, vtrk), peak(vtrk, vd))
let stress[14] = mx(vds[14], vgate[14])
let vds[15] = peak(ntrk2, zero)
let vgate[15] = mx(peak(ntrk2, ntrki), peak(ntrki, zero))
let stress[15] = mx(vds[15], vgate[15])
let vds[16] = peak(ntrk2, vd)
let vgate[16] = mx(peak(ntrk2, ntrki), peak(ntrki, vd))
let stress[16] = mx(vds[16], vgate[16])
let vcap[17] = peak(ntrk2, zero)
let stress[17] = vcap[17]
let vds[18] = peak(ntrkbn, zero)
let vgate[18] = mx(peak(ntrkbn, vtrkb), peak(vtrkb, zero))
let stress[18] = mx(vds[18], vgate[18])
let vds[19] = peak(ntrkbn, vd)
let vgate[19] = mx(peak(ntrkbn, vtrkb), peak(vtrkb, vd))
let stress[19] = mx(vds[19], vgate[19])
let vds[20] = peak(nbp, vd)
let vgate[20] = mx(peak(nbp, ntrkbn), peak(ntrkbn, vd))
let stress[20] = mx(vds[20], vgate[20])
let vds[21] = peak(nbdrv, nbp)
let vgate[21] = mx(peak(nbdrv, ntrk2), peak(ntrk2, nbp))
let stress[21] = mx(vds[21], vgate[21])
let vds[22] = peak(nbdrv, zero)
let vgate[22] = mx(peak(nbdrv, ntrk2), peak(ntrk2, zero))
let stress[22] = mx(vds[22], vgate[22])
let vds[23] = peak(nbdrv, zero)
let vgate[23] = mx(peak(nbdrv, ntrkbn), peak(ntrkbn, zero))
let stress[23] = mx(vds[23], vgate[23])
let vcap[24] = peak(nx, zero)
let stress[24] = vcap[24]
let vds[25] = peak(nx, vd)
let vgate[25] = mx(peak(nx, vtrkb), peak(vtrkb, vd))
let stress[25] = mx(vds[25], vgate[25])
let vds[26] = peak(nd1, zero)
let vgate[26] = mx(peak(nd1, vtrk), peak(vtrk, zero))
let stress[26] = mx(vds[26], vgate[26])
let vds[27] = peak(nd1, vd)
let vgate[27] = mx(peak(nd1, vtrk), peak(vtrk, vd))
let stress[27] = mx(vds[27], vgate[27])
let vcap[28] = peak(nd1, zero)
let stress[28] = vcap[28]
let vds[29] = peak(nd2, zero)
let vgate[29] = mx(peak(nd2, nd1), peak(nd1, zero))
let stress[29] = mx(vds[29], vgate[29])
let vds[30] = peak(nd2, vd)
let vgate[30] = mx(peak(nd2, nd1), peak(nd1, vd))
let stress[30] = mx(vds[30], vgate[30])
let vcap[31] = peak(nd2, zero)
let stress[31] = vcap[31]
let vds[32] = peak(nsb, zero)
let vgate[32] = mx(peak(nsb, vshr), peak(vshr, zero))
let stress[32] = mx(vds[32], vgate[32])
let vds[33] = peak(nsb, vd)
let vgate[33] = mx(peak(nsb, vshr), peak(vshr, vd))
let stress[33] = mx(vds[33], vgate[33])
let vds[34] = peak(nen, zero)
let vgate[34] = mx(peak(nen, nsb), peak(nsb, zero))
let stress[34] = mx(vds[34], vgate[34])
let vds[35] = peak(nen, zero)
let vgate[35] = mx(peak(nen, nd2), peak(nd2, zero))
let stress[35] = mx(vds[35], vgate[35])
let vds[36] = peak(nep, vd)
let vgate[36] = mx(peak(nep, nsb), peak(nsb, vd))
let stress[36] = mx(vds[36], vgate[36])
let vds[37] = peak(nen, nep)
let vgate[37] = mx(peak(nen, nd2), peak(nd2, nep))
let stress[37] = mx(vds[37], vgate[37])
let vds[38] = peak(nenb, zero)
let vgate[38] = mx(peak(nenb, nen), peak(nen, zero))
let stress[38] = mx(vds[38], vgate[38])
let vds[39] = peak(nenb, vd)
let vgate[39] = mx(peak(nenb, nen), peak(nen, vd))
let stress[39] = mx(vds[39], vgate[39])
let vds[40] = peak(vt, nx)
let vgate[40] = mx(peak(vt, nen), peak(nen, nx))
let stress[40] = mx(vds[40], vgate[40])
let vds[41] = peak(vt, nx)
let vgate[41] = mx(peak(vt, nenb), peak(nenb, nx))
let stress[41] = mx(vds[41], vgate[41])
let vds[42] = peak(nk, vd)
let vgate[42] = mx(peak(nk, vtrkb), peak(vtrkb, vd))
let stress[42] = mx(vds[42], vgate[42])
let vcap[43] = peak(nk, zero)
let stress[43] = vcap[43]
let vcap[44] = peak(nbp, zero)
let stress[44] = vcap[44]

* KIT RATING
* The lv MOS parameters give VGS_MAX, VGD_MAX and VDS_MAX of 1.6 V, and the model header 1.5 V
* drain to source. The kit gives cap_cmim no working voltage, only its breakdown (BVMIM, at least
* 15 V), so capacitors are held to the MOS gate limit.
let vds_limit = 1.5
let vgate_limit = 1.6
let vcap_limit = 1.6
let margin = -mx(mx(vds - vds_limit, vgate - vgate_limit), vcap - vcap_limit)

let max_terminal = 0
let least_margin = 10
let index = 0
set worst = none
set tightest = none
foreach device $names
  let this = stress[index]
  let left = margin[index]
  echo "  $device $&this V, margin $&left V"
  if this > max_terminal
    let max_terminal = this
    set worst = $device
  end
  if left < least_margin
    let least_margin = left
    set tightest = $device
  end
  let index = index + 1
end
let max_vds = vecmax(vds)
let max_vgate = vecmax(vgate)
let max_vcap = vecmax(vcap)

* KIT DRIVERS
* The same figure for the bench's own kit inverters, whose edges reach the cells' pins.
let kit_max = mx(mx(across(vtrk, v(strk), zero), across(vtrk, v(strk), vd)), mx(across(vtrkb, v(strkb), zero), across(vtrkb, v(strkb), vd)))
let kit_max = mx(kit_max, mx(across(vshr, v(sshr), zero), across(vshr, v(sshr), vd)))

* BULK
* The NMOS bulk is VSS and the n-wells are VDD or the top plate t, so the boosted nodes put up to
* VIN + VDD across reverse-biased junctions. This is printed apart from the oxide and channel figure.
let to_vss = mx(mx(mx(peak(ng, zero), peak(nb, zero)), mx(peak(nn, zero), peak(nm, zero))), mx(peak(vt, zero), peak(vi, zero)))
let to_well = mx(mx(peak(nt, ng), peak(nt, nn)), peak(nt, vd))
let max_bulk = mx(to_vss, to_well)

* TRACKING
* Per frame: the top plate against the input 1 ns before the sampling edge, the time from the
* start of tracking until the plate stays within 0.35 mV of that value, and the gate boost over
* the input in mid-track.
let track_worst = 0
let settle_worst = 0
let boost_min = 10
let failures = 0
let frame = 0
while frame < 5
  let trise = 100n + frame * 1u
  let tend = trise + 624n
  let tmid = trise + 400n
  let vend = -1
  let iend = -1
  let gmid = -1
  let imid = -1
  meas tran vend find v(top) at=$&tend
  meas tran iend find v(vin) at=$&tend
  meas tran gmid find v(xdut.g) at=$&tmid
  meas tran imid find v(vin) at=$&tmid
  let error = abs(v(top) - vend)
  let tset = -1
  meas tran emax max error from=$&trise to=$&tend
  if emax < 0.35m
    let tset = trise
  else
    meas tran tset when error=0.35m cross=last from=$&trise to=$&tend
  end
  if (vend < 0) | (iend < 0) | (gmid < 0) | (tset < 0)
    let failures = failures + 1
  else
    let track_uv = abs(vend - iend) * 1e6
    let settle_ns = (tset - trise) * 1e9
    let boost = gmid - imid
    let track_worst = mx(track_worst, track_uv)
    let settle_worst = mx(settle_worst, settle_ns)
    let boost_min = -mx(-boost_min, -boost)
    echo "frame $&frame: track error $&track_uv uV, settled after $&settle_ns ns, boost $&boost V"
  end
  let frame = frame + 1
end

if failures > 0
  echo "Error: $&failures frames gave no tracking figures"
else
  echo "max_terminal_v = $&max_terminal"
  echo "worst device $worst"
  echo "max_vds_v = $&max_vds"
  echo "max_vgs_vgd_v = $&max_vgate"
  echo "max_capacitor_v = $&max_vcap"
  echo "rating_margin_v = $&least_margin"
  echo "tightest device $tightest"
  echo "max_to_bulk_v = $&max_bulk"
  echo "kit_driver_max_v = $&kit_max"
  echo "track_error_worst_uv = $&track_worst"
  echo "settle_worst_ns = $&settle_worst"
  echo "boost_min_v = $&boost_min"
end
.endc
.end
