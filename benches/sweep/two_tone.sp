* livq two-tone run
.param amp = 0.212132
.param tstop = 3m
.csparam tstop = {tstop}
.include benches/fixture.inc
Vsig src n2 dc 0 ac 1 sin(0 {amp} 98.5k)
Vsig2 n2 0 dc 1.65 sin(1.65 {amp} 101.5k)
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

  * run the two tones from the operating point
  save out
  let t2 = tstop
  let t1 = tstop - 2e-3
  set t2s = "$&t2"
  set t1s = "$&t1"
  if t1 lt 0
    set t1s = 0
  end
  tran 20n $t2s $t1s 20n
  rusage trantime
  echo "vtune_v = $vt_tuned"

  * read the tones and products over the last 2 ms, whole periods of 500 Hz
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
    let im3lo = 20*log10(a[0]/a[1])
    let im3hi = 20*log10(a[3]/a[2])
    let im3 = max(im3lo, im3hi)
    let tone_mv = 1e3*a[1]/sqrt(2)
    echo "im3_dbc = $&im3"
    echo "tone_mv = $&tone_mv"
  end
end
.endc
.end
