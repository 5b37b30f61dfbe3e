* livq bqb biquad B alone

* KLU solver, as no noise analysis runs here
.options klu
.include ip/livq_bqb.sp
.include ip/livq_bias.sp
.include ip/livq_amp.sp
.include ip/livq_ampv.sp
.include ip/livq_buf.sp

* bias
Vdd vdd 0 {vdd}
Vtune vtune 0 0.3
Iref vdd iref 5u
XBIAS vtune iref vdd 0 vds vg0 vbp vbpc vba vbs vbl xr gr vnw livq_bias
XBAMP vds xr gr vdd 0 vba vnw livq_ampv

* biquad B from the 1 kOhm source
Vsig src 0 dc 1.65 ac 1
Rsrc src in 1k
XDUT in out vdd 0 xr vbp vbpc vba vbl vnw livq_bqb

* load: the follower into 2 pF
XBUF out buf vdd 0 vbs livq_buf
Cload buf 0 2p

* tune to B's centre
.control
set num_threads=1
set tune_target = 102.506e3
set tune_tol = 50
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc
.control

* measure the tuned biquad
if $tuned = 1
  ac lin 3001 60k 160k
  let m = db(v(out)/v(src))
  meas ac pk max m
  let thr = pk - 3
  meas ac f1 when m=thr rise=1
  meas ac f2 when m=thr fall=last
  let f0_khz = sqrt(f1*f2)/1e3
  let q = sqrt(f1*f2)/(f2 - f1)
  echo "f0_khz = $&f0_khz"
  echo "q = $&q"
  echo "peak_db = $&pk"
  echo "vtune_v = $vt_tuned"
end
.endc
.end
