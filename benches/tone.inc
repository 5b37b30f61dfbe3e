* livq tone measurement
.control

* preset the search
set tone_found = 0
let th_n = 0
let th_a = $tone_amp
let th_alo = -1
let th_tlo = -1
let th_olo = -1
let th_ahi = -1
let th_thi = -1
let th_ohi = -1
let th_done = 0
let th_exact = 0
let th_oex = -1
if $tuned = 0
  let th_done = 1
end

* run the tone, keeping the 10 periods after 600 us
while th_done = 0
  set th_as = "$&th_a"
  alter @Vsig[sin] = [ $tone_dc $th_as $tone_f0 ]
  let th_tstart = 600e-6
  let th_tstop = th_tstart + 10/$tone_f0
  set th_t1 = "$&th_tstart"
  set th_t2 = "$&th_tstop"
  tran 20n $th_t2 $th_t1 20n
  set hm_f0 = $tone_f0
  set hm_t1 = "$th_t1"
  set hm_t2 = "$th_t2"
.endc
.include benches/harm.inc

* bracket 1 % THD
.control
  destroy $curplot
  setplot const
  echo "tone: source $th_as V peak, output $h1_out V peak, THD $thd_pct %"
  let th_n = th_n + 1
  if $tone_search = 0
    let th_done = 1
  else
    if $thd_pct lt 1
      let th_alo = th_a
      let th_tlo = $thd_pct
      let th_olo = $h1_out
    else
      let th_ahi = th_a
      let th_thi = $thd_pct
      let th_ohi = $h1_out
    end

* stop on a run within 1 % of the target
    if abs(ln($thd_pct)) lt 0.01
      let th_done = 1
      let th_exact = 1
      let th_oex = $h1_out
    end

* interpolate log(THD) in log(amplitude) once bracketed, else step by 1.5
    if (th_alo gt 0) and (th_ahi gt 0) and (th_done eq 0)
      if abs(th_thi/th_tlo - 1) lt 0.2
        let th_done = 1
      else
        let th_x = ln(th_alo) + (ln(th_ahi) - ln(th_alo))*(0 - ln(th_tlo))/(ln(th_thi) - ln(th_tlo))
        let th_a = exp(th_x)
      end
    else
      if th_alo gt 0
        let th_a = th_a*1.5
      else
        let th_a = th_a/1.5
      end
    end

* stop after 6 runs
    if th_n ge 6
      let th_done = 1
    end
  end
end

* interpolate the rms output at 1 % THD
if $tone_search = 1
  if th_exact = 1
    let th_out = 1000*th_oex/sqrt(2)
    set out1pct_mv = "$&th_out"
    set tone_found = 1
  else
    if (th_alo gt 0) and (th_ahi gt 0)
      let th_y = ln(th_olo) + (ln(th_ohi) - ln(th_olo))*(0 - ln(th_tlo))/(ln(th_thi) - ln(th_tlo))
      let th_out = 1000*exp(th_y)/sqrt(2)
      set out1pct_mv = "$&th_out"
      set tone_found = 1
    else
      echo "tone: THD = 1% not bracketed in 6 runs"
    end
  end
end
.endc
