* livq output noise density
.include benches/fixture.inc
Vsig src 0 dc 1.65 ac 1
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

  * spectrum, 20 points a decade
  noise v(out) Vsig dec 20 10k 1meg
  setplot noise1
  let n = length(frequency)
  let k = 0
  while k lt n
    let fk = frequency[k]
    let ek = onoise_spectrum[k]*1e9
    let j = k + 1
    set js = "$&j"
    echo "f_hz_$js = $&fk"
    echo "en_nv_$js = $&ek"
    let k = k + 1
  end
end
.endc
.end
