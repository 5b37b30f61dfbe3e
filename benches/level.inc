* livq drive for an output level
.control

* preset the search
set level_found = 0
let lv_n = 0
let lv_a = $level_amp
let lv_done = 0
let lv_alo = -1
let lv_ahi = -1
let lv_first = 1
if $?level_slope
  let lv_first = $level_slope
end
if $tuned = 0
  let lv_done = 1
end

* run one tone at the present drive
while lv_done = 0
  set tone_amp = "$&lv_a"
  set tone_search = 0
.endc
.include benches/tone.inc
.control
  let lv_n = lv_n + 1

* stop on a dead output or source, else within the tolerance
* A dead output stops at once, because scaling the drive by its shortfall has no bound.
  let lv_out = 0
  let lv_src = 0
  if $tone_found = 1
    let lv_out = 1000*$h1_out/sqrt(2)
    if $?h1_src
      let lv_src = 1000*$h1_src/sqrt(2)
    end
  end
  if (lv_out lt $level_mv/100) or (lv_src le 0)
    echo "level: no output or no source at $&lv_a V peak; no figure is printed"
    let lv_done = 1
  else
    if abs(lv_out/$level_mv - 1) le $level_tol
      let lv_gain = 20*log10(lv_out/lv_src)
      set level_out_mv = "$&lv_out"
      set level_gain_db = "$&lv_gain"
      set level_found = 1
      let lv_done = 1
    else

* keep the latest run on each side of the level
      if lv_out lt $level_mv
        let lv_alo = lv_a
        let lv_olo = lv_out
      else
        let lv_ahi = lv_a
        let lv_ohi = lv_out
      end

* step the drive along the log-log slope of the runs either side, else of the last two, else level_slope or 1
* The filter's gain rises with level (slope 1.6 at tt) or its output saturates (0.2 at ff_cold, above the
* level), so a step from the gain alone misses. A slope below 0.5 counts as 0.5, and no step exceeds a factor
* of 2, as a slope taken in saturation sends the drive far below the level.
      let lv_slope = lv_first
      if lv_n gt 1
        let lv_slope = ln(lv_out/lv_oprev)/ln(lv_a/lv_aprev)
      end
      if (lv_alo gt 0) and (lv_ahi gt 0)
        let lv_slope = ln(lv_ohi/lv_olo)/ln(lv_ahi/lv_alo)
      end
      if lv_slope lt 0.5
        let lv_slope = 0.5
      end
      set level_slope = "$&lv_slope"
      let lv_step = ln($level_mv/lv_out)/lv_slope
      if lv_step gt ln(2)
        let lv_step = ln(2)
      end
      if lv_step lt -ln(2)
        let lv_step = -ln(2)
      end
      let lv_aprev = lv_a
      let lv_oprev = lv_out
      let lv_a = lv_a*exp(lv_step)
    end
  end

* stop after level_runs runs
  if (lv_done = 0) and (lv_n ge $level_runs)
    echo "level: output not within the tolerance of $level_mv mV in $&lv_n runs; no figure is printed"
    let lv_done = 1
  end
end
.endc
