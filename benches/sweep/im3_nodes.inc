* livq two-tone products at inner nets
.control

* resample and weight the window
* A Hann window over im_t1 to im_t2 (1 ms or more) keeps the tones, 3 kHz apart, off the products, and
* the harmonics near 200 kHz, half a bin off the grid of a 1 ms window, off both. Its end sample is left out.
set im_plot = $curplot
linearize $im_nets
let im_t = time
let im_h = im_t[1] - im_t[0]
let im_m = (im_t ge $im_t1 - im_h/2) and (im_t lt $im_t2 - im_h/2)
let im_m = im_m*(1 - cos(2*pi*(im_t - $im_t1)/($im_t2 - $im_t1)))/2
let im_n = mean(im_m)
let im_f = vector(4)
let im_f[0] = 95.5e3
let im_f[1] = 98.5e3
let im_f[2] = 101.5e3
let im_f[3] = 104.5e3
let im_fok = 0
let im_tok = 0

* take each net's phasors, A cos(wt + phi) as A exp(j phi)
* Preset each result, because a failed let keeps the old value. A missing net then reads as dead.
let netno = 1
foreach im_net $im_nets
  let im_v = 0
  let im_re = vector(4)*0
  let im_im = vector(4)*0
  if im_n gt 0
    let im_v = (v($im_net) - mean(v($im_net)*im_m)/im_n)*im_m
    let j = 0
    while j lt 4
      let im_w = 2*pi*im_f[j]
      let im_re[j] = 2*mean(im_v*cos(im_w*im_t))/im_n
      let im_im[j] = -2*mean(im_v*sin(im_w*im_t))/im_n
      let j = j + 1
    end
  end
  let im_a = sqrt(im_re^2 + im_im^2)

* print each product against its neighbouring tone, none for a dead net
  if (im_a[1] gt 1e-9) and (im_a[2] gt 1e-9) and (im_a[0] gt 0) and (im_a[3] gt 0)
    let im_lo = 20*log10(im_a[0]/im_a[1])
    let im_hi = 20*log10(im_a[3]/im_a[2])
    echo "im3_lo_$im_names[$&netno] = $&im_lo"
    echo "im3_hi_$im_names[$&netno] = $&im_hi"

* keep the carried net's and the output's products
    if netno = $im_from
      let im_fre = im_re
      let im_fim = im_im
      let im_fok = 1
    end
    if netno = $im_to
      let im_tre = im_re
      let im_tim = im_im
      let im_tok = 1
    end
  else
    echo "im3: no tones on $im_net; no figure is printed for it"
  end
  let netno = netno + 1
end

* carry the first net's products to the output, and compare with the output's
if (im_fok = 1) and (im_tok = 1)
  let im_gre = vector(4)*0
  let im_gim = vector(4)*0
  let im_gre[0] = $im_gain_lo_re
  let im_gim[0] = $im_gain_lo_im
  let im_gre[3] = $im_gain_hi_re
  let im_gim[3] = $im_gain_hi_im
  let im_cre = im_gre*im_fre - im_gim*im_fim
  let im_cim = im_gre*im_fim + im_gim*im_fre
  let im_tot = sqrt(im_tre^2 + im_tim^2)
  let im_sa = 100*sqrt(im_cre^2 + im_cim^2)/im_tot
  let im_sb = 100*sqrt((im_tre - im_cre)^2 + (im_tim - im_cim)^2)/im_tot
  let im_sal = im_sa[0]
  let im_sah = im_sa[3]
  let im_sbl = im_sb[0]
  let im_sbh = im_sb[3]
  echo "share_a_lo_pct = $&im_sal"
  echo "share_a_hi_pct = $&im_sah"
  echo "share_b_lo_pct = $&im_sbl"
  echo "share_b_hi_pct = $&im_sbh"
else
  echo "im3: no share is printed"
end

* restore the plot
set im_lin = $curplot
setplot $im_plot
destroy $im_lin
.endc
