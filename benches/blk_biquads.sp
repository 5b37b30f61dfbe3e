* livq blk_biquads each biquad tuned

* KLU solver, as no noise analysis runs here
.options klu
.include benches/fixture.inc
Vsig src 0 dc 1.65 ac 1

* tune the filter to 100 kHz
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

* read A from src to va, B from va to vb
  ac lin 4001 70k 140k
  let ma = db(v(xdut.va)/v(src))
  let mb = db(v(xdut.vb)/v(xdut.va))
  meas ac pka max ma
  meas ac pkb max mb
  let tha = pka - 3
  let thb = pkb - 3
  meas ac fa1 when ma=tha rise=1
  meas ac fa2 when ma=tha fall=last
  meas ac fb1 when mb=thb rise=1
  meas ac fb2 when mb=thb fall=last

* compute centres, Q and ratio
  let fa = sqrt(fa1*fa2)
  let fb = sqrt(fb1*fb2)
  let qa = fa/(fa2 - fa1)
  let qb = fb/(fb2 - fb1)
  let fa_khz = fa/1e3
  let fb_khz = fb/1e3
  let ratio_ba = fb/fa

* print the figures
  echo "fa_khz = $&fa_khz"
  echo "fb_khz = $&fb_khz"
  echo "ratio_ba = $&ratio_ba"
  echo "qa = $&qa"
  echo "qb = $&qb"
  echo "gain_a_db = $&pka"
  echo "gain_b_db = $&pkb"
end
.endc
.end
