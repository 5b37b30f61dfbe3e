* livq harmonic analysis
.control

* keep the current plot
* A bench may include this file inside a loop, because ngspice joins every control section into one script.
set hm_plot = $curplot
unset thd_pct
unset h1_out
unset h1_src
set hm_nets_thd = ( )

* list the nets, the output first
set hm_all = ( out )
if $?hm_nets
  set hm_all = ( out $hm_nets )
end

* resample and mask the window
* The window hm_t1 to hm_t2 must hold a whole number of periods of hm_f0, or the correlation leaks. Its end
* sample is left out, because a sample at each end weighs one point of the period twice.
linearize v(src) $hm_all
let hm_t = time
let hm_h = hm_t[1] - hm_t[0]
let hm_m = (hm_t ge $hm_t1 - hm_h/2) and (hm_t lt $hm_t2 - hm_h/2)
let hm_n = mean(hm_m)
let hm_w = 2*pi*$hm_f0

* correlate the source fundamental
* Preset each result, because a failed let keeps the old value. A missing net then reads as dead.
let hm_s = 0
let hm_hs = 0
if hm_n gt 0
  let hm_s = (v(src) - mean(v(src)*hm_m)/hm_n)*hm_m
  let hm_hs = 2*sqrt(mean(hm_s*cos(hm_w*hm_t))^2 + mean(hm_s*sin(hm_w*hm_t))^2)/hm_n
end
if hm_hs gt 0
  set h1_src = "$&hm_hs"
end

* correlate each net's fundamental and harmonics 2 to 9
let hm_i = 0
let hm_dead = 0
foreach hm_net $hm_all
  let hm_v = 0
  let hm_h1 = 0
  let hm_sum = 0
  if hm_n gt 0
    let hm_v = (v($hm_net) - mean(v($hm_net)*hm_m)/hm_n)*hm_m
    let hm_h1 = 2*sqrt(mean(hm_v*cos(hm_w*hm_t))^2 + mean(hm_v*sin(hm_w*hm_t))^2)/hm_n
    let hm_k = 2
    while hm_k le 9
      let hm_sum = hm_sum + 4*(mean(hm_v*cos(hm_k*hm_w*hm_t))^2 + mean(hm_v*sin(hm_k*hm_w*hm_t))^2)/hm_n^2
      let hm_k = hm_k + 1
    end
  end

* return the output's amplitude, and THD but none for a dead net
* A net below 1 nV is dead, as rounding leaves about 1e-16 V on a constant one, and a missing one reads 0. A
* dead output keeps its amplitude, so that a gain taken from it fails. A dead inner net leaves the whole list
* unset, so that no THD is read against the wrong net.
  if (hm_i = 0) and (hm_h1 gt 0)
    set h1_out = "$&hm_h1"
  end
  if hm_h1 gt 1e-9
    let hm_thd = 100*sqrt(hm_sum)/hm_h1
    if hm_i = 0
      set thd_pct = "$&hm_thd"
    else
      set hm_nets_thd = ( $hm_nets_thd "$&hm_thd" )
    end
  else
    if hm_i gt 0
      let hm_dead = 1
    end
  end
  let hm_i = hm_i + 1
end
if hm_dead = 1
  unset hm_nets_thd
end

* restore the plot
set hm_lin = $curplot
setplot $hm_plot
destroy $hm_lin
.endc
