* livq blk_inv: inverter parameters

* supply, tuning, bias and replica amplifier
Vdd vdd 0 {vdd}
Vtune vtune 0 0.3
Iref vdd iref 5u
XBIAS vtune iref vdd 0 vds vg0 vbp vbpc vba vbs vbl xr gr vnw livq_bias
XBAMP vds xr gr vdd 0 vba vnw livq_ampv

* Every hold sits on vg0 through a 0.16 uHz low-pass, so the bias cell's noise on vg0 never reaches the
* inverter's input, as it does not in the biquads.
Rh vg0 vgf 1meg noisy=0
Ch vgf 0 1
Eh vh 0 vgf 0 1

* inverter and its four amplifiers, input held
Vi in vh dc 0 ac 0
XV in vi xv gv vdd 0 vbp vbpc vbl livq_inv
XAV1 xr xv gv vdd 0 vba vnw livq_ampv
XAV2 xr xv gv vdd 0 vba vnw livq_ampv
XAV3 xr xv gv vdd 0 vba vnw livq_ampv
XAV4 xr xv gv vdd 0 vba vnw livq_ampv

* inverter wiring, from biquad A's extraction (as in ip/livq_bqb.sp)
CWXV xv 0 135f
CWGV gv 0 143f
CKGV xv gv 37f
CKXV vi xv 13.3f
CKGI vi gv 9.7f

* load on vi: int2's input and the vi wire
XL vi xl vl gl vdd 0 vbp vbpc vbl livq_int
XAL xr xl gl vdd 0 vba vnw livq_amp
Vl vl vh dc 0
CWVI vi 0 45f

.control
set num_threads=1
* Tight tolerances keep each DC point converged. At the default reltol a sweep point can stop one Newton
* step short, which moved the 1% point of a known tanh curve by 3%.
option reltol=1e-6 vntol=1e-9 abstol=1e-15
shell rm -f blk_inv.par

* Points 0 to 8 are the written grid, and point 9 (0.30 V) gives the printed figures.
let vt = 0.10 + 0.0625*vector(10)
let vt[9] = 0.30
let clipv = 0.05*(vector(41) - 20)
let w = 2*pi*100e3
let big = 1e30

* results, big until measured
let gain = big*unitvec(10)
let tau = big*unitvec(10)
let vn = big*unitvec(10)
let cin = big*unitvec(10)
let offset = big
let lvl = big
foreach k 0 1 2 3 4 5 6 7 8
  let clip$k = big*unitvec(41)
end

foreach k 0 1 2 3 4 5 6 7 8 9
  let vtk = vt[$k]
  alter Vtune dc = $&vtk

  * gain, lag and input capacitance
  alter Vi ac = 1
  ac lin 1 100k 100k
  alter Vi ac = 0
  let t_vin = v(in) - v(vh)
  let t_y = -v(vi)/t_vin
  let t_ii = -i(Vi)/t_vin
  if abs(frequency/100e3 - 1) lt 1e-9
    let const.gain[$k] = mag(t_y)
    let const.tau[$k] = -ph(t_y)/w
    let const.cin[$k] = imag(t_ii)/w
  end
  destroy all

  * output noise
  noise v(vi) Vi lin 1 100k 100k
  if abs(frequency/100e3 - 1) lt 1e-9
    let const.vn[$k] = onoise_spectrum
  end
  destroy all

  * DC curve
  if $k lt 9
    dc Vi -1 1 0.05
    let t_v = v(vi)
    if length(t_v) = 41
      let const.clip$k = t_v - t_v[20]
    end
    destroy all
  end

  * idle offset and 1% clipping level on a 10 mV grid, at 0.30 V only
  if $k = 9
    dc Vi -1 1 0.01
    let t_v = v(vi)
    if length(t_v) = 201
      let const.offset = t_v[100] - v(vh)[100]
      * Take the small-signal slope from the 10 and 20 mV differences extrapolated to zero: a plain
      * 10 mV difference carries the curve's own bend and moved the 1% point by 3% in a tanh test.
      let t_as = (4*(t_v[101] - t_v[99])/0.02 - (t_v[102] - t_v[98])/0.04)/3
      let t_n = vector(101)
      let t_n[0] = 1
      let t_rp = (t_v[100,200] - t_v[100])/(0.01*t_as*t_n)
      let t_rn = (t_v[100,0] - t_v[100])/(-0.01*t_as*t_n)
      let t_rp[0] = 1
      let t_rn[0] = 1
      let t_lvl = big
      let t_m = 1
      while (t_m le 100) & (t_lvl ge big)
        if t_rp[t_m] lt 0.99
          let t_lvl = 0.01*(t_m - 1 + (t_rp[t_m-1] - 0.99)/(t_rp[t_m-1] - t_rp[t_m]))
        end
        if t_rn[t_m] lt 0.99
          let t_ln = 0.01*(t_m - 1 + (t_rn[t_m-1] - 0.99)/(t_rn[t_m-1] - t_rn[t_m]))
          if t_ln lt t_lvl
            let t_lvl = t_ln
          end
        end
        let t_m = t_m + 1
      end
      let const.lvl = t_lvl
    end
    destroy all
  end

  let t = gain[$k]
  echo "blk_inv at vtune $&vtk: gain $&t"
end

* A missing vector fails its check, as no condition on it holds.
let bad = 0
if (vecmax(gain) lt big) & (vecmin(gain) gt 0)
else
  let bad = 1
  echo "blk_inv: a gain is missing"
end
if vecmax(abs(w*tau)) lt pi/2
else
  let bad = 1
  echo "blk_inv: a lag is missing or beyond 90 degrees (not an inverter)"
end
if (vecmax(vn) lt big) & (vecmin(vn) gt 0)
else
  let bad = 1
  echo "blk_inv: an output noise density is missing or not positive"
end
if (vecmax(cin) lt big) & (vecmin(cin) gt 0)
else
  let bad = 1
  echo "blk_inv: an input capacitance is missing or not positive"
end
if (abs(offset) lt big) & (lvl lt big)
else
  let bad = 1
  echo "blk_inv: the offset or the clipping level is missing"
end
foreach k 0 1 2 3 4 5 6 7 8
  if vecmax(abs(clip$k)) lt big
  else
    let bad = 1
    echo "blk_inv: the DC curve at point $k is missing"
  end
end
if bad gt 0
  echo "blk_inv: no figure is printed and no parameter is written"
  quit 1
end

* parameters: name index value, SI units
foreach k 0 1 2 3 4 5 6 7 8
  let t = vt[$k]
  echo "vt $k $&t" >> blk_inv.par
end
foreach k 0 1 2 3 4 5 6 7 8
  let t = gain[$k]
  echo "inv_gain $k $&t" >> blk_inv.par
  let t = tau[$k]
  echo "inv_tau $k $&t" >> blk_inv.par
  let t = vn[$k]
  echo "inv_vn $k $&t" >> blk_inv.par
  let t = cin[$k]
  echo "inv_cin $k $&t" >> blk_inv.par
end
let m = 0
while m lt 41
  let t = clipv[m]
  echo "clipv $&m $&t" >> blk_inv.par
  let m = m + 1
end
foreach k 0 1 2 3 4 5 6 7 8
  let row = clip$k
  let m = 0
  while m lt 41
    let n = $k*41 + m
    let t = row[m]
    echo "inv_clip $&n $&t" >> blk_inv.par
    let m = m + 1
  end
end

* figures at vtune 0.30 V
let f_gain = gain[9]
let f_lag = 180/pi*w*tau[9]
let f_tau = 1e9*tau[9]
let f_vn = 1e9*vn[9]
let f_cin = 1e15*cin[9]
let f_offset = 1e3*offset
let f_lvl = 1e3*lvl
echo "inv_gain = $&f_gain"
echo "inv_lag_deg = $&f_lag"
echo "inv_tau_ns = $&f_tau"
echo "inv_vn_nv = $&f_vn"
echo "inv_cin_ff = $&f_cin"
echo "inv_offset_mv = $&f_offset"
echo "inv_clip_mv = $&f_lvl"
.endc
.end
