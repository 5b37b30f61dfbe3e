* livq harmonic analysis
.control

* keep the current plot
* A bench may include this file inside a loop, because ngspice joins every control section into one script.
set hm_plot = $curplot

* resample and take out the window's mean
* The window hm_t1 to hm_t2 must hold a whole number of periods of hm_f0, or the correlation leaks.
linearize v(out) v(src)
let hm_t = time
let hm_m = (hm_t ge $hm_t1) and (hm_t le $hm_t2)
let hm_n = mean(hm_m)
let hm_w = 2*pi*$hm_f0
let hm_v = (v(out) - mean(v(out)*hm_m)/hm_n)*hm_m
let hm_s = (v(src) - mean(v(src)*hm_m)/hm_n)*hm_m

* correlate the fundamentals
let hm_c = 2*mean(hm_s*cos(hm_w*hm_t))/hm_n
let hm_q = 2*mean(hm_s*sin(hm_w*hm_t))/hm_n
let hm_hs = sqrt(hm_c^2 + hm_q^2)
let hm_c = 2*mean(hm_v*cos(hm_w*hm_t))/hm_n
let hm_q = 2*mean(hm_v*sin(hm_w*hm_t))/hm_n
let hm_h1 = sqrt(hm_c^2 + hm_q^2)

* sum harmonics 2 to 9
let hm_sum = 0
let hm_k = 2
while hm_k le 9
  let hm_c = 2*mean(hm_v*cos(hm_k*hm_w*hm_t))/hm_n
  let hm_q = 2*mean(hm_v*sin(hm_k*hm_w*hm_t))/hm_n
  let hm_sum = hm_sum + hm_c^2 + hm_q^2
  let hm_k = hm_k + 1
end

* return THD and amplitudes
let hm_thd = 100*sqrt(hm_sum)/hm_h1
set thd_pct = "$&hm_thd"
set h1_out = "$&hm_h1"
set h1_src = "$&hm_hs"

* restore the plot
set hm_lin = $curplot
setplot $hm_plot
destroy $hm_lin
.endc
