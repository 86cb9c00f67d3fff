bootstrapped switch pair sampling a full-scale sine, distortion of the held values
.option method=gear reltol=1e-5 vntol=1e-7

VDD vdd 0 {vdd}

* CONTROLS through kit inverters
VTRK strk 0 pulse({vdd} 0 200n 100p 100p 625n 1u)
XITRK trk strk vdd 0 sg13g2_inv_1
VTRKB strkb 0 pulse(0 {vdd} 200n 100p 100p 625n 1u)
XITRKB trkb strkb vdd 0 sg13g2_inv_1
CWTRK trk 0 12f
CWTRKB trkb 0 12f

* INPUT
* 0.8 V peak differential, the full scale, at 15/32 MHz: 32 conversions cover 15 periods.
VSP srcp 0 sin(0.6 0.4 468.75k)
VSN srcn 0 sin(0.6 -0.4 468.75k)
RSP srcp vinp 100
RSN srcn vinn 100

* SWITCHES AND LOAD
XSWP vinp topp trk trkb vdd 0 quesar_bootsw
XSWN vinn topn trk trkb vdd 0 quesar_bootsw
CTP topp 0 0.6p
CTN topn 0 0.6p
XCMP topp topn 0 cmpp cmpn vdd 0 quesar_comp
CCP cmpp 0 10f
CCN cmpn 0 10f

.control
save v(topp) v(topn) v(srcp) v(srcn)
tran 100p 32.2u 0 2n
let held = v(topp) - v(topn)
let count = 32
let bins = 32
let fin = 468.75k
let n = 0
let sum_y = 0
let sum_yy = 0
let sum_s = 0
let sum_c = 0
let h2c = 0
let h2s = 0
let h3c = 0
let h3s = 0
let h5c = 0
let h5s = 0
let missing = 0
while n < count
  let ts = 200n + n * 1u + 625n
  let th = ts + 4n
  let y = -1e3
  meas tran y find held at=$&th
  if y < -10
    let missing = missing + 1
  end
  let phase = 2 * pi * fin * ts
  let sum_y = sum_y + y
  let sum_yy = sum_yy + y * y
  let sum_s = sum_s + y * sin(phase)
  let sum_c = sum_c + y * cos(phase)
  let w2 = 2 * pi * 2 * n / bins
  let w3 = 2 * pi * 13 * n / bins
  let w5 = 2 * pi * 11 * n / bins
  let h2c = h2c + y * cos(w2)
  let h2s = h2s + y * sin(w2)
  let h3c = h3c + y * cos(w3)
  let h3s = h3s + y * sin(w3)
  let h5c = h5c + y * cos(w5)
  let h5s = h5s + y * sin(w5)
  let n = n + 1
end

* FIT
* Coherent sampling makes the sine, cosine and offset terms orthogonal over the record, so the
* fit is three sums and the residual is what the fundamental and offset leave.
let mean_y = sum_y / count
let a_s = 2 * sum_s / count
let a_c = 2 * sum_c / count
let amplitude = sqrt(a_s ^ 2 + a_c ^ 2)
let residual = sqrt(sum_yy / count - mean_y ^ 2 - amplitude ^ 2 / 2)
let delay_ps = atan(-a_c / a_s) / (2 * pi * fin) * 1e12
let hd2 = 2 * sqrt(h2c ^ 2 + h2s ^ 2) / count
let hd3 = 2 * sqrt(h3c ^ 2 + h3s ^ 2) / count
let hd5 = 2 * sqrt(h5c ^ 2 + h5s ^ 2) / count
let residual_uv = residual * 1e6
let hd2_uv = hd2 * 1e6
let hd3_uv = hd3 * 1e6
let hd5_uv = hd5 * 1e6
let gain = amplitude / 0.8
let offset_mv = mean_y * 1e3
if missing = 0
  echo "held_gain = $&gain"
  echo "held_offset_mv = $&offset_mv"
  echo "sampling_delay_ps = $&delay_ps"
  echo "hd2_uv = $&hd2_uv"
  echo "hd3_uv = $&hd3_uv"
  echo "hd5_uv = $&hd5_uv"
  echo "distortion_rms_uv = $&residual_uv"
else
  echo "Error: $&missing held values were not found"
end
.endc
.end
