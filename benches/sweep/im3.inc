* livq two-tone products
.control

* read the tones and products over the last 2 ms, whole periods of 500 Hz
if $tuned = 1
  if t1 ge 1e-3
    linearize v(out)
    let tt = time
    let np = length(tt)
    let msk = tt lt (vecmax(tt) - 0.5*(tt[1] - tt[0]))
    let nin = mean(msk)*np
    let sig = v(out)
    let a = vector(4)
    let fr = vector(4)
    let fr[0] = 95.5e3
    let fr[1] = 98.5e3
    let fr[2] = 101.5e3
    let fr[3] = 104.5e3
    let k = 0
    while k lt 4
      let w = 2*pi*fr[k]
      let ck = 2*mean(msk*sig*cos(w*tt))*np/nin
      let sk = 2*mean(msk*sig*sin(w*tt))*np/nin
      let a[k] = sqrt(ck^2 + sk^2)
      let k = k + 1
    end

    * the larger product, each against its neighbouring tone
    let im3lo = 20*log10(a[0]/a[1])
    let im3hi = 20*log10(a[3]/a[2])
    let im3 = max(im3lo, im3hi)
    let tone_mv = 1e3*a[1]/sqrt(2)
    echo "im3_dbc = $&im3"
    echo "tone_mv = $&tone_mv"
  end
end
.endc
