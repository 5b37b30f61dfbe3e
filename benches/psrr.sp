* livq psrr supply and vtune to output

* KLU solver, as no noise analysis runs here
.options klu
.include ip/livq_bqa.sp
.include ip/livq_bqb.sp
.include ip/livq.sp

* supply and tuning
Vdd vdd 0 dc {vdd} ac 0
Vtune vtune 0 0.3

* reference: 5 uA that follows the supply by 1.67 uA/V, the most the datasheet allows
Iref vdd iref {5u - 1.67u*vdd}
Gref vdd iref vdd 0 1.67u
Irip vdd iref dc 0 ac 0

* 1 kOhm source, 2 pF load
Vsig src 0 dc 1.65 ac 1
Rsrc src in 1k
XDUT in out vtune iref vdd 0 livq
Cload out 0 2p

* tune to 100 kHz
.control
set num_threads=1
set tune_target = 100e3
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc
.control
set ps_done = 0
if $tuned = 1
set rj_lo = 96.5e3
set rj_hi = 103.5e3

* ripple on vdd, the reference following
  alter @Vsig[acmag] = 0
  alter @Vdd[acmag] = 1
.endc
.include benches/rejection.inc
.control
  let ps_ok = rj_ok
  let vdd_centre_db = rj_centre
  let vdd_max_db = rj_max
  let vdd_max_khz = rj_fmax/1e3
  let vdd_band_db = rj_band
  let vdd_band_khz = rj_fband/1e3
  set ps_fband = "$&rj_fband"

* each line's ripple at the band's worst frequency
  ac lin 1 $ps_fband $ps_fband
  let ps_h = v(out)
  foreach ps_line vbp vbpc vba
    let ps_r = db(v(xdut.$ps_line) - v(vdd))
    echo "psrr: $ps_line ripple against vdd $&ps_r dB"
  end
  foreach ps_line vbs vbl vnw xr vds vg0
    let ps_r = db(v(xdut.$ps_line))
    echo "psrr: $ps_line ripple against vss $&ps_r dB"
  end
  let ps_hre = real(ps_h)
  let ps_him = imag(ps_h)
  set ps_hr = "$&ps_hre"
  set ps_hi = "$&ps_him"
  destroy $curplot
  setplot const

* share of each path at that frequency, from the line made ideal
* A line's filter capacitor raised to 1 F holds it on its rail at the ripple, so the change in the output is
* that line's share. The reference's share, its ripple alone, is the path through vbs.
  foreach ps_cap xcp xcc xca xcw xcx
    let ps_c = @c.xdut.xbias.{$ps_cap}.c1[capacitance]
    set ps_cs = "$&ps_c"
    alter @c.xdut.xbias.{$ps_cap}.c1[capacitance] = 1
    ac lin 1 $ps_fband $ps_fband
    let ps_d = db(v(out) - ($ps_hr + j($ps_hi)))
    echo "share_{$ps_cap}_db = $&ps_d"
    destroy $curplot
    setplot const
    alter @c.xdut.xbias.{$ps_cap}.c1[capacitance] = $ps_cs
  end
  alter @Vdd[acmag] = 0
  alter @Irip[acmag] = 1.67e-6
  ac lin 1 $ps_fband $ps_fband
  let ps_d = db(v(out))
  echo "share_iref_db = $&ps_d"
  destroy $curplot
  setplot const
  alter @Irip[acmag] = 0

* ripple on vtune alone
  alter @Vtune[acmag] = 1
.endc
.include benches/rejection.inc
.control
  let ps_ok = ps_ok and rj_ok
  let vtune_centre_db = rj_centre
  let vtune_max_db = rj_max
  let vtune_max_khz = rj_fmax/1e3

* print the figures, none when a measure failed
if ps_ok = 0
  echo "psrr: a rejection measure failed; no figure is printed"
else
  let f0k = $f0_tuned/1e3
  echo "f0_khz = $&f0k"
  echo "psrr_band_db = $&vdd_band_db"
  echo "psrr_band_khz = $&vdd_band_khz"
  echo "psrr_centre_db = $&vdd_centre_db"
  echo "psrr_max_db = $&vdd_max_db"
  echo "psrr_max_khz = $&vdd_max_khz"
  echo "vtune_centre_db = $&vtune_centre_db"
  echo "vtune_max_db = $&vtune_max_db"
  echo "vtune_max_khz = $&vtune_max_khz"
end
else
  echo "psrr: not tuned; no figure is printed"
end
.endc
.end
