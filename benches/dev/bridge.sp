accumulator bridge at F/M = 1/3, 40 reference cycles
* Runs in a folder that holds accumulator_bridge.spice with @VVP@ already replaced.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option method=trap
.temp 27

.param vdd=1.8 frac_f=1 frac_m=3
.include accumulator_bridge.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* 100 MHz reference behind 50 ohm, falling through vdd/2 at 7.05 ns
Vref ref_source vss PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
Rref ref_source ref_clk 50
Cref_wire ref_clk vss 10f

* kit inverter in place of the counter input
Xload ovf vss vss vdd vdd ovf_load sky130_fd_sc_hd__inv_1
Covf_wire ovf vss 5f

.control
set num_threads=1
tran 5p 410n 0 10p

let supply = v(vdd)[0]
let half = 0.5 * supply
let cycles = 40
let errors = 0
let ovf_count = 0
let previous = 0
let rise_sum = 0
let rise_edges = 0
let fall_sum = 0
let fall_edges = 0
let stable_points = vector(4)
let stable_points[0] = 2n
let stable_points[1] = 4.8n
let stable_points[2] = 5.4n
let stable_points[3] = 9.8n
let k = 0
while k < cycles
  let fall_index = k + 1
  let ref_fall = -1
  meas tran ref_fall when v(ref_clk)=$&half fall=$&fall_index
  if ref_fall < 0
    echo "error: reference fall $&fall_index not found"
    let errors = errors + 1
    break
  end

  * ovf must hold one rail level from 2 ns after the falling edge to just before the next
  let state = -1
  let point = 0
  while point < 4
    let sample_time = ref_fall + stable_points[point]
    let level = -100
    meas tran level find v(ovf) at=$&sample_time
    let bit = -1
    if level > 0.9 * supply
      let bit = 1
    end
    if level < 0.1 * supply
      let bit = 0
    end
    if level < -1
      let bit = -1
    end
    if bit < 0
      echo "error: cycle $&k ovf not at a rail ($&level V) at $&sample_time s"
      let errors = errors + 1
    end
    if point = 0
      let state = bit
    end
    if bit <> state
      echo "error: cycle $&k ovf moved after 2 ns at $&sample_time s"
      let errors = errors + 1
    end
    let point = point + 1
  end
  if state > 0
    let ovf_count = ovf_count + 1
  end

  * delay from the falling reference edge to an ovf edge
  if state <> previous
    let ovf_edge = -1
    let window_end = ref_fall + 2n
    meas tran ovf_edge when v(ovf)=$&half cross=1 from=$&ref_fall to=$&window_end
    if ovf_edge < 0
      echo "error: cycle $&k ovf edge not within 2 ns of the falling reference edge"
      let errors = errors + 1
    else
      let delay = (ovf_edge - ref_fall) * 1e12
      if state > 0
        let rise_sum = rise_sum + delay
        let rise_edges = rise_edges + 1
        echo "cycle $&k ovf rises $&delay ps after the falling reference edge"
      else
        let fall_sum = fall_sum + delay
        let fall_edges = fall_edges + 1
        echo "cycle $&k ovf falls $&delay ps after the falling reference edge"
      end
    end
  end

  * one overflow in every 3 consecutive cycles, the first at cycle 2 from reset
  let expected = 0
  if k - 3 * floor(k / 3) = 2
    let expected = 1
  end
  if state <> expected
    echo "error: cycle $&k ovf $&state, expected $&expected"
    let errors = errors + 1
  end

  let previous = state
  let k = k + 1
end

if ovf_count <> 13
  echo "error: 13 overflows expected in 40 cycles"
  let errors = errors + 1
end
if rise_edges = 0 or fall_edges = 0
  echo "error: no ovf edge measured"
  let errors = errors + 1
  quit 1
end
let ovf_rise_delay = rise_sum / rise_edges
let ovf_fall_delay = fall_sum / fall_edges

echo "ovf_count = $&ovf_count"
echo "cycles = $&cycles"
echo "ovf_rise_delay_ps = $&ovf_rise_delay"
echo "ovf_fall_delay_ps = $&ovf_fall_delay"
echo "errors = $&errors"
if errors > 0
  quit 1
end
quit 0
.endc
.end
