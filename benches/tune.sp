* livq tune range and untuned centre

* KLU solver, as no noise analysis runs here
.options klu
.include benches/fixture.inc
Vsig src 0 dc 1.65 ac 1

* check the range
.control
set num_threads=1
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/range.inc
.control

* read the untuned centre at nominal vtune
alter Vtune dc = 0.314
ac dec 400 10k 1meg
let m = db(v(out)/v(src))
let pku = -1000
let fu1 = -1
let fu2 = -1
meas ac pku max m
let thru = pku - 3
meas ac fu1 when m=thru rise=1
meas ac fu2 when m=thru fall=last
if (fu1 gt 0) and (fu2 gt fu1)
  let fu = sqrt(fu1*fu2)/1e3
  echo "f_untuned_khz = $&fu"
end
.endc
.end
