terpico supply rejection at vref

* CODES
* The deck sweeps the ends and the middle of both ranges itself.
.param ctrl_code=0 sel_code=0 range_code=0 trim=0

* SUPPLY
* The current source, the mux and the assist each take the supply through a 0 V source of their
* own. With the ripple on Vsupply alone the macro is driven as on its pin, and with the ripple on
* one path source alone only that block sees it.
Vsupply vdd 0 DC {vdd} AC 1
Vpath_source vdd_source vdd DC 0 AC 0
Vpath_mux vdd_mux vdd DC 0 AC 0
Vpath_assist vdd_assist vdd DC 0 AC 0

* DUT
.include benches/psrr_paths.spice

* OPTIONS
* Straight to gmin stepping from a guess of the mux rails, as in the command benches. Without
* them four operating points at ss_cold met the transient fallback (doc/notes/operating-point.md).
.option noopiter gminfactor=3
.nodeset v(xdut.rail0)={min(vdd, 0.6)} v(xdut.well0)={min(vdd, 0.6)} v(xdut.rail1)=0.3 v(xdut.well1)=0.3

.control
set num_threads=1
save all

* CODES OF A TRIMMED PART
* CTRL 0, 16 and 31 against SEL 0, 32 and 63 of range 0 and SEL 24, 40 and 63 of range 1 (its
* trim window), and the worst rejection is the figure. An operating point that ngspice only
* reached by its transient fallback leaves vref far from the selected tap, so a selection error
* over 1 mV withholds every figure.
set worst = 1e9
set worst_ctrl = -1
set worst_sel = -1
set worst_range = -1
set failed = 0
foreach range 0 1
  if $range = 0
    set sels = ( 0 32 63 )
    set label = ""
  else
    set sels = ( 24 40 63 )
    set label = "range1_"
  end
  foreach ctrl 0 16 31
    foreach sel $sels
      alter vctrl_code dc = $ctrl
      alter vsel_code dc = $sel
      alter vrange_code dc = $range
      let index = 63 - $sel + 64 * $range
      set tap = "xdut.n$&index"
      destroy all
      op
      let select_error_uv = abs(v(vref) - v($tap)) * 1e6
      set select_error = "$&select_error_uv"
      destroy all
      ac dec 10 1 100
      let points = length(frequency)
      let select_error_uv = $select_error
      if points = 21 & select_error_uv < 1000
        let rejection = -db(v(vref) / v(vdd))
        wrdata psrr_{$label}ctrl{$ctrl}_sel{$sel}.txt rejection
        let at_10hz = rejection[10]
        let at_1hz = rejection[0]
        echo "psrr_{$label}ctrl{$ctrl}_sel{$sel}_db = $&at_10hz"
        if at_10hz < $worst
          set worst = "$&at_10hz"
          set worst_1hz = "$&at_1hz"
          set worst_ctrl = $ctrl
          set worst_sel = $sel
          set worst_range = $range
        end
      else
        set failed = 1
        echo "ac sweep failed at range $range, CTRL $ctrl, SEL $sel: $&points of 21 points, selection error $&select_error_uv uV"
      end
    end
  end
end
if $failed = 0
  let frequency_check = real(frequency[10])
  echo "frequency at point 10: $&frequency_check Hz"
end

* PATHS AT THE WORST PAIR
* The ripple is put on one path at a time at 10 Hz, and by superposition the outputs of the
* current source (with its CTRL pins), the mux (with its SEL and RANGE pins, the rails and the
* select inverters) and the assist sum to the macro's. A path's share is the part of its output
* in phase with the macro's, so the shares add up to 100 % and a path that cancels another is
* negative.
* Buffer input: in the application vdd_trim, trim_en and ibias sit at 0 V, so the readout
* buffer is unpowered and only its input pair's gate and the junctions of its n-well (on the
* tail) hang on vref. None of its pins follows vdd, so it adds nothing to the macro's output and
* stays out of the sum. The deck puts the same ripple on vdd_trim and trim_en at their 0 V level
* instead, which is what a ripple on the board's trim ground would reach vref with, and prints
* it against the macro's output.
if $failed = 0
  alter vctrl_code dc = $worst_ctrl
  alter vsel_code dc = $worst_sel
  alter vrange_code dc = $worst_range
  * A vector outlives destroy only in the constants plot, and let reaches it there only once
  * it exists.
  setplot const
  foreach path total source mux assist buffer_input
    let path_{$path} = 0
    let points_{$path} = 0
  end

  * MACRO
  destroy all
  ac lin 1 10 10
  let const.path_total = v(vref)
  let const.points_total = length(frequency)

  * ONE PATH AT A TIME
  alter @vsupply[acmag] = 0
  foreach path source mux assist
    alter @vpath_source[acmag] = 0
    alter @vpath_mux[acmag] = 0
    alter @vpath_assist[acmag] = 0
    alter @vpath_{$path}[acmag] = 1
    destroy all
    ac lin 1 10 10
    let const.path_{$path} = v(vref)
    let const.points_{$path} = length(frequency)
  end
  alter @vpath_assist[acmag] = 0

  * BUFFER INPUT
  alter @vtrim[acmag] = 1
  alter @vtrim_en[acmag] = 1
  destroy all
  ac lin 1 10 10
  let const.path_buffer_input = v(vref)
  let const.points_buffer_input = length(frequency)

  setplot const
  let total = path_total
  let total_power = real(total) ^ 2 + imag(total) ^ 2
  if points_total = 1 & points_source = 1 & points_mux = 1 & points_assist = 1 & points_buffer_input = 1
    let sum = path_source + path_mux + path_assist
    let sum_error_pct = 100 * abs(sum - total) / abs(total)
    echo "psrr_path_sum_error_pct = $&sum_error_pct"
    foreach path source mux assist buffer_input
      let output_db = -db(path_{$path})
      let share_pct = 100 * (real(path_{$path}) * real(total) + imag(path_{$path}) * imag(total)) / total_power
      echo "psrr_path_{$path}_db = $&output_db"
      echo "psrr_path_{$path}_share_pct = $&share_pct"
    end
    let macro_db = -db(total)
    echo "psrr_path_macro_db = $&macro_db"
    * The macro's own run and the sweep's point at 10 Hz must agree, and the paths must add up.
    let repeat_error_db = abs(macro_db - $worst)
    if sum_error_pct > 0.1 | repeat_error_db > 0.01
      set failed = 1
      echo "the paths do not add up to the macro: sum off by $&sum_error_pct %, macro off its sweep by $&repeat_error_db dB"
    end
  else
    set failed = 1
    echo "a path run at 10 Hz returned no point"
  end
end

* FIGURES
if $failed = 0
  echo "psrr_db = $worst"
  echo "psrr_1hz_db = $worst_1hz"
  echo "psrr_ctrl = $worst_ctrl"
  echo "psrr_sel = $worst_sel"
  echo "psrr_range = $worst_range"
end
.endc

.end
