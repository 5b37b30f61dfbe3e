* livq noise output noise, 1 kHz to 1 MHz
.include benches/fixture.inc
Vsig src 0 dc 1.65 ac 1

* tune to 100 kHz
.control
set num_threads=1
set tune_target = 100e3
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc

* integrate the output noise
.control
if $tuned = 1
.endc
.include benches/noisemeas.inc

* print the figures
.control
  if $nm_ok = 1
    let f0k = $f0_tuned/1e3
    echo "f0_khz = $&f0k"
    echo "vn_uv = $vn_s"
    echo "en_100k_nv = $en_s"
  end
end
.endc
.end
