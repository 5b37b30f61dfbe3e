* livq f0 against vtune
.include benches/fixture.inc
Vsig src 0 dc 1.65 ac 1
.control
set num_threads=1

* step vtune over its range
let n = 0
foreach vt 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60
  alter Vtune dc = $vt
  let n = n + 1
  set k = "$&n"
  ac dec 400 10k 1meg
  let m = db(v(out)/v(src))
  let pk = -1000
  let f1 = -1
  let f2 = -1
  meas ac pk max m
  let thr = pk - 3
  meas ac f1 when m=thr rise=1
  meas ac f2 when m=thr fall=last

  * print only a measured centre
  if (f1 gt 0) and (f2 gt f1) and (pk gt -100)
    let f0k = sqrt(f1*f2)/1e3
    let bwk = (f2 - f1)/1e3
    echo "vtune_v_$k = $vt"
    echo "f0_khz_$k = $&f0k"
    echo "bw_khz_$k = $&bwk"
    echo "peak_db_$k = $&pk"
  else
    echo "f0_vtune: no centre at vtune $vt"
  end
  set pl = $curplot
  setplot const
  destroy $pl
end
.endc
.end
