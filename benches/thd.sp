* livq thd output at 1 % THD and band edges

* KLU solver, as no noise analysis runs here
.options klu
.include benches/fixture.inc
Vsig src 0 dc 1.65 ac 1 sin(1.65 0.4 100k)

* tune to 100 kHz
.control
set num_threads=1
set tune_target = 100e3
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc

* search for 1 % THD from 0.4 V peak, 500 us settled, at 200 ns
* At ss_hot the 1 % level reads 314.84, 314.58, 315.61 and 326.89 mV at 50, 100, 200 and 400 ns after 500 us,
* and 315.89 mV at 200 ns after 1 ms.
.control
set tone_settle = 500e-6
set tone_step = 200n
set tone_f0 = 100e3
set tone_amp = 0.4
set tone_dc = 1.65
set tone_search = 1
set tone_nets = ( xdut.xa.vi xdut.xb.vi xdut.va xdut.vb )
.endc
.include benches/tone.inc

* print the figures at the centre
.control
if $tone_found = 1
  let f0k = $f0_tuned/1e3
  echo "f0_khz = $&f0k"
  echo "out_mv = $out1pct_mv"
  if $?tone_nets_thd
    echo "thd_vi_a_pct = $tone_nets_thd[1]"
    echo "thd_vi_b_pct = $tone_nets_thd[2]"
    echo "thd_va_pct = $tone_nets_thd[3]"
    echo "thd_vb_pct = $tone_nets_thd[4]"
  else
    echo "thd: no THD inside the biquads is printed"
  end
else
  echo "thd: no figure is printed"
end
.endc

* take the small-signal gains at the band edges
* Preset them far out of range, because a failed let keeps the old value.
.control
setplot const
let ed_ss1 = -1000
let ed_ss2 = -1000
if $tone_found = 1
  ac lin 3 96.5e3 103.5e3
  let ed_ac = db(v(out)/v(src))
  let ed_a1 = ed_ac[0]
  let ed_a2 = ed_ac[2]
  set ed_ss1s = "$&ed_a1"
  set ed_ss2s = "$&ed_a2"
  set ed_acplot = $curplot
  setplot const
  destroy $ed_acplot
  let ed_ss1 = $ed_ss1s
  let ed_ss2 = $ed_ss2s
end

* run each band edge at the largest passing drive, 500 us settled, at 70 ns
* Each record holds the whole periods in 1 ms, so that the spur scan resolves a line 9 kHz from the tone and a
* tone that still wanders shows its lines. The gain on the skirt moves with the step's frequency warping. At
* ff_cold 96.5 kHz reads -0.992 and -0.982 dB at 50 and 70 ns after 500 us, -1.026 and -0.992 dB at 50 and
* 100 ns after 300 us, and -0.958 dB at 100 ns after 1 ms.
let ed_i = 0
let ed_good = 0
let ed_worst = -1000
let ed_delta = 0
unset hm_nets
if $tone_found = 1
  let ed_amp = th_alo
  set ed_amps = "$&ed_amp"
  foreach ed_f 96.5e3 103.5e3
    let ed_i = ed_i + 1
    let ed_per = ceil(1e-3*$ed_f)
    let ed_t2 = 500e-6 + ed_per/$ed_f
    set ed_t2s = "$&ed_t2"
    alter @Vsig[sin] = [ 1.65 $ed_amps $ed_f ]
    save src out
    tran 70n $ed_t2s 500e-6 70n
    set hm_f0 = $ed_f
    set hm_t1 = 500e-6
    set hm_t2 = $ed_t2s
    set sp_f0 = $ed_f
    set sp_t1 = 500e-6
    set sp_t2 = $ed_t2s
    set sp_flo = 50e3
    set sp_fhi = 200e3
.endc
.include benches/harm.inc
.include benches/spur.inc
.control
    set ed_plot = $curplot
    setplot const

* keep an edge only when all its measures read
    set ed_name = lo
    let ed_ss = ed_ss1
    if ed_i = 2
      set ed_name = hi
      let ed_ss = ed_ss2
    end
    if $?thd_pct and $?h1_src and $?spur_dbc
      let ed_gain = 20*log10($h1_out/$h1_src)
      let ed_d = ed_gain - ed_ss
      echo "edge: $ed_f Hz at $ed_amps V peak, THD $thd_pct %, gain $&ed_gain dB against $&ed_ss dB small-signal, largest line $spur_dbc dBc at $spur_hz Hz"
      echo "edge_{$ed_name}_thd_pct = $thd_pct"
      echo "edge_{$ed_name}_spur_dbc = $spur_dbc"
      if (ed_ss gt -100) and (ed_gain gt -100)
        echo "edge_{$ed_name}_gain_db = $&ed_d"
        let ed_good = ed_good + 1
        if $spur_dbc gt ed_worst
          let ed_worst = $spur_dbc
        end
        if abs(ed_d) gt abs(ed_delta)
          let ed_delta = ed_d
        end
      end
    else
      echo "edge: $ed_f Hz measured no THD, gain or line; no figure is printed for it"
    end
    destroy $ed_plot
  end
end

* print the worse edge of each, only when both edges read
if ed_good = 2
  echo "edge_spur_dbc = $&ed_worst"
  echo "edge_gain_db = $&ed_delta"
else
  echo "thd: no band-edge figure is printed"
end
.endc
.end
