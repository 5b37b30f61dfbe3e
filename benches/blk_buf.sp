* livq blk_buf: output follower

.param vin_dc = 1.6
.param vin_pk = 0.45

* supply of the cell alone, so that i(vdd) is the cell's current
Vdd  vdd  0 {vdd}
Vref vddr 0 {vdd}

* vbs as livq_bias makes it: 1 uA into its reference unit
Iref vddr vbs 1u
XREF vbs vbs 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vin in 0 dc {vin_dc} ac 1 sin({vin_dc} {vin_pk} 100k)

xbuf in out vdd 0 vbs livq_buf

* load: the pin's 2 pF, the p-well junction and the wire
Cload out 0 2p
Cpwell out vdd 0.15p
Cwire out 0 20f

.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-7
shell rm -f blk_buf.par

* output level
op
let vout_dc = v(out)
let level = v(out) - v(in)
set f_vout_dc = $&vout_dc
set f_level = $&level

* gain and input capacitance
ac lin 1 100k 100k
let gain = mag(v(out))/mag(v(in))
let cin_ff = 1e15*imag(-i(vin))/(2*pi*100k)
let cin = imag(-i(vin))/(2*pi*100k)
* taken only from an AC plot at 100 kHz
if abs(real(frequency)/100e3 - 1) le 1e-9
  set f_gain = $&gain
  set f_cin_ff = $&cin_ff
  set f_cin = $&cin
end

* output noise density, positive only (a lost output node reads zero)
noise v(out) Vin lin 1 100k 100k
let vn = onoise_spectrum
let vn_nv = 1e9*vn
if (abs(frequency/100e3 - 1) le 1e-9) & (vn gt 0)
  set f_vn = $&vn
  set f_vn_nv = $&vn_nv
end
destroy all

* distortion and supply current
save in out vdd#branch vin#branch
tran 5n 60u 40u 5n
fourier 100k v(out)

* Averages and Fourier sums run over [40 us, 60 us), two whole periods on a uniform 5 ns grid. The point
* at 60 us repeats the one at 40 us and is masked out.
linearize v(out) vdd#branch
let tt = time
let np = length(tt)
let msk = tt lt (vecmax(tt) - 0.5*(tt[1] - tt[0]))
let nin = mean(msk)*np
let w1 = 2*pi*100e3
let idd_ua = -1e6*mean(msk*i(vdd))*np/nin
set f_idd_ua = $&idd_ua
* Pass 0 is a synthetic waveform with known harmonics (THD 1.152443 %), pass 1 the output.
let syn = 1.6 + 0.4*sin(w1*tt) + 4e-3*sin(2*w1*tt + 0.5) + 2e-3*cos(3*w1*tt) + 1e-3*sin(5*w1*tt + 1) + 5e-4*cos(9*w1*tt)
let pass = 0
while pass lt 2
  if pass eq 0
    let sig = syn
  else
    let sig = v(out)
  end
  let c1 = 2*mean(msk*sig*cos(w1*tt))*np/nin
  let s1 = 2*mean(msk*sig*sin(w1*tt))*np/nin
  let a1 = sqrt(c1^2 + s1^2)
  let hsum = 0
  let k = 2
  while k le 9
    let ck = 2*mean(msk*sig*cos(k*w1*tt))*np/nin
    let sk = 2*mean(msk*sig*sin(k*w1*tt))*np/nin
    let hsum = hsum + ck^2 + sk^2
    let k = k + 1
  end
  let thd = 100*sqrt(hsum)/a1
  if pass eq 0
    let thd_syn = thd
    let a1_syn = a1
  else
    let thd_pct = thd
  end
  let pass = pass + 1
end

set f_thd_pct = $&thd_pct

* every check before any figure
let ok_np = 0
let ok_thd = 0
let ok_a1 = 0
if np ge 4000
  let ok_np = 1
else
  echo "blk_buf: the transient holds too few points (fewer than 4000)"
end
if abs(thd_syn/1.152443 - 1) le 1e-3
  let ok_thd = 1
else
  echo "blk_buf: Fourier sum check failed: synthetic THD is not 1.152443 %"
end
if abs(a1_syn/0.4 - 1) le 1e-4
  let ok_a1 = 1
else
  echo "blk_buf: Fourier sum check failed: synthetic fundamental is not 0.4 V"
end
let nfig = $?f_gain + $?f_cin_ff + $?f_vout_dc + $?f_idd_ua + $?f_thd_pct + $?f_level + $?f_cin + $?f_vn + $?f_vn_nv
if nfig lt 9
  echo "blk_buf: a measurement is missing"
end
if ok_np*ok_thd*ok_a1*(nfig ge 9) lt 1
  echo "blk_buf: no figure is printed and no parameter is written"
  quit 1
end

* parameters: name index value, SI units
echo "buf_gain 0 $f_gain" >> blk_buf.par
echo "buf_vn 0 $f_vn" >> blk_buf.par
echo "buf_level 0 $f_level" >> blk_buf.par
echo "buf_cin 0 $f_cin" >> blk_buf.par

* figures
echo "buf_gain = $f_gain"
echo "buf_thd_pct = $f_thd_pct"
echo "buf_idd_ua = $f_idd_ua"
echo "buf_vout_dc = $f_vout_dc"
echo "buf_cin_ff = $f_cin_ff"
echo "buf_vn_nv = $f_vn_nv"
.endc
