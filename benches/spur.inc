* livq spur measurement
.control

* keep the current plot
set sp_plot = $curplot
unset spur_dbc
unset spur_hz

* check the record
* Preset each result, because a failed let keeps the old value. A missing output or an empty plot leaves the
* length at 0, and then nothing is linearized. The flag is a variable, as linearize changes the plot.
let sp_len = 0
let sp_len = length(v(out))
set sp_have = 0
if sp_len gt 1
  set sp_have = 1
  linearize v(out)
  set sp_lin = $curplot
  let sp_t = time
  let sp_h = sp_t[1] - sp_t[0]
  let sp_last = sp_t[length(sp_t) - 1]
  let sp_ok = (sp_t[0] le $sp_t1 + sp_h) and (sp_last ge $sp_t2 - sp_h) and ($sp_t2 gt $sp_t1)

* window the record (4-term Blackman-Harris)
* The window's main lobe is 4 bins wide on each side and its side lobes lie below -92 dB, so a line 5 bins
* or more from the tone or a harmonic reads clean of their leakage.
  let sp_m = (sp_t ge $sp_t1 - sp_h/2) and (sp_t lt $sp_t2 - sp_h/2)
  let sp_span = $sp_t2 - $sp_t1
  let sp_u = (sp_t - $sp_t1)/sp_span
  let sp_w = sp_m*(0.35875 - 0.48829*cos(2*pi*sp_u) + 0.14128*cos(4*pi*sp_u) - 0.01168*cos(6*pi*sp_u))
  let sp_ws = mean(sp_w)
  let sp_ok = sp_ok and (mean(sp_m)*length(sp_m) ge 256) and (sp_ws gt 0)
end
if $sp_have = 0
  let sp_ok = 0
end

* take the tone's amplitude at its own frequency
let sp_tone = 0
if sp_ok
  let sp_x = (v(out) - mean(v(out)*sp_w)/sp_ws)*sp_w
  let sp_wt = 2*pi*$sp_f0*sp_t
  let sp_tone = 2*sqrt(mean(sp_x*cos(sp_wt))^2 + mean(sp_x*sin(sp_wt))^2)/sp_ws
end

* scan the band a quarter bin apart, leaving out 5 bins around the tone and each harmonic
* A tone below 1 mV peak gives no figure, as its lines then have no reference.
let sp_best = 0
let sp_fbest = -1
if sp_tone ge 1e-3
  let sp_df = 0.25/sp_span
  let sp_gap = 5/sp_span
  let sp_f = $sp_flo
  while sp_f le $sp_fhi
    let sp_k = floor(sp_f/$sp_f0 + 0.5)
    if abs(sp_f - sp_k*$sp_f0) ge sp_gap
      let sp_wt = 2*pi*sp_f*sp_t
      let sp_a = 2*sqrt(mean(sp_x*cos(sp_wt))^2 + mean(sp_x*sin(sp_wt))^2)/sp_ws
      if sp_a gt sp_best
        let sp_best = sp_a
        let sp_fbest = sp_f
      end
    end
    let sp_f = sp_f + sp_df
  end
end

* refine the largest line an eighth of the scan step apart
if sp_fbest gt 0
  let sp_fc = sp_fbest
  let sp_j = -4
  while sp_j le 4
    let sp_f = sp_fc + sp_j*sp_df/8
    let sp_k = floor(sp_f/$sp_f0 + 0.5)
    if (abs(sp_f - sp_k*$sp_f0) ge sp_gap) and (sp_f ge $sp_flo) and (sp_f le $sp_fhi)
      let sp_wt = 2*pi*sp_f*sp_t
      let sp_a = 2*sqrt(mean(sp_x*cos(sp_wt))^2 + mean(sp_x*sin(sp_wt))^2)/sp_ws
      if sp_a gt sp_best
        let sp_best = sp_a
        let sp_fbest = sp_f
      end
    end
    let sp_j = sp_j + 1
  end
end

* return the largest line in dBc, none when nothing was scanned
if (sp_fbest gt 0) and (sp_best gt 0)
  let sp_dbc = 20*log10(sp_best/sp_tone)
  set spur_dbc = "$&sp_dbc"
  set spur_hz = "$&sp_fbest"
else
  echo "spur: no record of out from $sp_t1 to $sp_t2 s, or no tone in it; no figure is printed"
end

* restore the plot
if $sp_have = 1
  setplot $sp_plot
  destroy $sp_lin
end
.endc
