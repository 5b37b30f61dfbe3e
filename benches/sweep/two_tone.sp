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

end
.endc
.include benches/sweep/im3.inc
.control
if $tuned = 1
  echo "vtune_v = $vt_tuned"
end
.endc
.end
