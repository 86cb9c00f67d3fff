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
* One entry per device in the order of the names, capacitors across their plates.
set names = ( xdut.xms xdut.xcb xdut.xmb1 xdut.xmbd xdut.xmc xdut.xmtg xdut.xmnt xdut.xmns
+ xdut.xmnb xdut.xmgt xdut.xmgc xdut.xmgd xdut.xmgk xdut.xi1n xdut.xi1p xdut.xi2n xdut.xi2p
+ xdut.xct2 xdut.xi3n xdut.xi3p xdut.xo1p xdut.xo2p xdut.xo1n xdut.xo2n xshr.xcx xshr.xmpre
+ xshr.xmd1n xshr.xmd1p xshr.xcd1 xshr.xmd2n xshr.xmd2p xshr.xcd2 xshr.xmsbn xshr.xmsbp
+ xshr.xmen1 xshr.xmen2 xshr.xmep1 xshr.xmep2 xshr.xmenbn xshr.xmenbp xshr.xmsn xshr.xmsp
+ xdut.xmgkb xdut.xck xdut.xcbp )
let stress = vector(45)
let stress[0] = across(vt, ng, vi)
let stress[1] = peak(nt, nb)
let stress[2] = across(nb, ng, vi)
let stress[3] = across(nb, nbdrv, zero)
let stress[4] = across(vd, ng, nt)
let stress[5] = across(ng, nn, nt)
let stress[6] = across(nn, ng, nt)
let stress[7] = across(nn, vtrk, nb)
let stress[8] = across(nn, ng, nb)
let stress[9] = across(ng, nt, nm)
let stress[10] = across(nm, vd, nk)
let stress[11] = across(nk, ntrki, zero)
let stress[12] = across(nk, ntrki, vd)
let stress[13] = across(ntrki, vtrk, zero)
let stress[14] = across(ntrki, vtrk, vd)
let stress[15] = across(ntrk2, ntrki, zero)
let stress[16] = across(ntrk2, ntrki, vd)
let stress[17] = peak(ntrk2, zero)
let stress[18] = across(ntrkbn, vtrkb, zero)
let stress[19] = across(ntrkbn, vtrkb, vd)
let stress[20] = across(nbp, ntrkbn, vd)
let stress[21] = across(nbdrv, ntrk2, nbp)
let stress[22] = across(nbdrv, ntrk2, zero)
let stress[23] = across(nbdrv, ntrkbn, zero)
let stress[24] = peak(nx, zero)
let stress[25] = across(nx, vtrkb, vd)
let stress[26] = across(nd1, vtrk, zero)
let stress[27] = across(nd1, vtrk, vd)
let stress[28] = peak(nd1, zero)
let stress[29] = across(nd2, nd1, zero)
let stress[30] = across(nd2, nd1, vd)
let stress[31] = peak(nd2, zero)
let stress[32] = across(nsb, vshr, zero)
let stress[33] = across(nsb, vshr, vd)
let stress[34] = across(nen, nsb, zero)
let stress[35] = across(nen, nd2, zero)
let stress[36] = across(nep, nsb, vd)
let stress[37] = across(nen, nd2, nep)
let stress[38] = across(nenb, nen, zero)
let stress[39] = across(nenb, nen, vd)
let stress[40] = across(vt, nen, nx)
let stress[41] = across(vt, nenb, nx)
let stress[42] = across(nk, vtrkb, vd)
let stress[43] = peak(nk, zero)
let stress[44] = peak(nbp, zero)

let max_terminal = 0
let index = 0
set worst = none
foreach device $names
  let this = stress[index]
  echo "  $device $&this V"
  if this > max_terminal
    let max_terminal = this
    set worst = $device
  end
  let index = index + 1
end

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
  echo "max_to_bulk_v = $&max_bulk"
  echo "kit_driver_max_v = $&kit_max"
  echo "track_error_worst_uv = $&track_worst"
  echo "settle_worst_ns = $&settle_worst"
  echo "boost_min_v = $&boost_min"
end
.endc
.end
