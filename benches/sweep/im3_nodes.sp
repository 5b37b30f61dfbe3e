* livq im3_nodes two-tone products inside the biquads
.include benches/fixture.inc
Vsig src n2 dc 0 ac 1 sin(0 0.212132 98.5k)
Vsig2 n2 0 dc 1.65 sin(1.65 0.212132 101.5k)

* tune to 100 kHz
.control
set num_threads=1
set tune_target = 100e3
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc

.control
if $tuned = 1

* take B's gain with the follower, va to out, at the products
* ngspice's ac lin 2 returns one point, so seven points span the products 1.5 kHz apart.
  ac lin 7 95.5k 104.5k
  let gb = v(out)/v(xdut.va)
  let gb_flo = real(frequency[0])
  let gb_fhi = real(frequency[6])
  let gb_lre = real(gb[0])
  let gb_lim = imag(gb[0])
  let gb_hre = real(gb[6])
  let gb_him = imag(gb[6])
  let gb_ldb = db(gb[0])
  let gb_hdb = db(gb[6])
  set im_from = 0
  if (abs(gb_flo - 95.5e3) lt 1) and (abs(gb_fhi - 104.5e3) lt 1)
    echo "gain_b_lo_db = $&gb_ldb"
    echo "gain_b_hi_db = $&gb_hdb"
    set im_gain_lo_re = "$&gb_lre"
    set im_gain_lo_im = "$&gb_lim"
    set im_gain_hi_re = "$&gb_hre"
    set im_gain_hi_im = "$&gb_him"
    set im_from = 2
  else
    echo "im3: B's gain taken at $&gb_flo and $&gb_fhi Hz, not at the products"
  end
  set gb_plot = $curplot
  setplot const
  destroy $gb_plot

* run the two tones, 150 mV rms each, keeping 1 ms after 500 us
* 500 us settles the envelope to 0.2 %, as in the THD runs, and a Hann window over 1 ms parts lines 3 kHz apart.
  set im_nets = ( xdut.xa.v2 xdut.va xdut.xa.vi xdut.xb.v2 xdut.vb xdut.xb.vi out )
  set im_names = ( a_v2 a_out a_vi b_v2 b_out b_vi out )
  set im_to = 7
  set im_t1 = 500e-6
  set im_t2 = 1.5e-3
  save $im_nets
  tran 50n 1.5m 500u 50n
  rusage trantime
.endc
.include benches/sweep/im3_nodes.inc
.control
  echo "vtune_v = $vt_tuned"
end
.endc
.end
