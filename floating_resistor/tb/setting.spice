* Setting search of the floating resistor's benches
* xschem copies these lines into the control block of each bench that needs a
* setting. The bench drives the ports from vu through ex and ey, with .param
* hold, and lists the targets in kOhm in the variable settings. For each target
* T the lines leave VC in the vector vc_setting_T of the plot named by the
* variable sweep_slopes, and print and write to setting_Tk.txt the VC, the R it
* gives, 1 if that R is T, and R measured again at that VC. A bench that sets
* the variable setting_window sweeps VC only that many volts either side of
* the net setting_centre, which window.spice holds at the corner's nominal
* 50 kOhm setting, and stops when the window holds no counted crossing.

* measure the supply and the top of the VC sweep
op
let vdd_v = v(vdd)
set vc_top = $&vdd_v

* sweep VC over the supply, or over the window on the 10 mV grid inside it
set vc_from = 0
set vc_to = $vc_top
if $?setting_window
  let window_centre = v(setting_centre)
  let window_from = 0.01 * floor((window_centre - $setting_window) / 0.01 + 0.5)
  let window_to = 0.01 * floor((window_centre + $setting_window) / 0.01 + 0.5)
  if window_from lt 0
    let window_from = 0
  end
  if window_to gt vdd_v
    let window_to = vdd_v
  end
  set vc_from = $&window_from
  set vc_to = $&window_to
  echo "setting_window_centre_v = $&window_centre"
  echo "setting_window_from_v = $&window_from"
  echo "setting_window_to_v = $&window_to"
  wrdata setting_window.txt window_centre window_from window_to
end

* sweep VC with both ports moved by +-0.1 V for the slopes
alterparam hold = 0
reset
alter vu dc = 0.1
dc vvc $vc_from $vc_to 0.01
let i_x = -i(ex)
let i_y = i(ey)
let i_dd = -i(vsup)
wrdata tune_balanced_0.1.txt i_x i_y i_dd
set sweep_plus = $curplot
alter vu dc = -0.1
dc vvc $vc_from $vc_to 0.01
let i_x = -i(ex)
let i_y = i(ey)
let i_dd = -i(vsup)
wrdata tune_balanced_-0.1.txt i_x i_y i_dd
let vc_grid = v(vc)
let gain_x = {$sweep_plus}.i_x - i_x
let gain_y = {$sweep_plus}.i_y - i_y

* count a point where both slopes are positive and agree within 2%
let counted = (gain_x gt 0) and (gain_y gt 0) and (abs(gain_y - gain_x) le 0.02 * gain_x)
let gain_x = gain_x * (gain_x gt 0) + 1e-30 * (gain_x le 0)
let gain_y = gain_y * (gain_y gt 0) + 1e-30 * (gain_y le 0)
let resistance = 0.1 / gain_x + 0.1 / gain_y
set sweep_slopes = $curplot

* and where I_X and I_Y agree within 2% at +-0.5 V in every drive
foreach hold 0 1 -1
  alterparam hold = $hold
  reset
  foreach u 0.5 -0.5
    alter vu dc = $u
    dc vvc $vc_from $vc_to 0.01
    let i_x = -i(ex)
    let i_y = i(ey)
    let i_dd = -i(vsup)
    if $hold eq 0
      wrdata tune_balanced_{$u}.txt i_x i_y i_dd
    end
    if $hold eq 1
      wrdata tune_y_held_{$u}.txt i_x i_y i_dd
    end
    if $hold eq -1
      wrdata tune_x_held_{$u}.txt i_x i_y i_dd
    end
    let agree = abs(i_x - i_y) le 0.02 * abs(i_x)
    set sweep_ports = $curplot
    setplot $sweep_slopes
    let counted = counted and {$sweep_ports}.agree
  end
end
setplot $sweep_slopes
let points = length(vc_grid)
let points_counted = mean(counted) * points
echo "setting_points_counted = $&points_counted"
if points_counted eq 0
  echo "setting: no VC point is counted, so no setting exists"
  quit 1
end

* take the highest counted crossing of each target, interpolated in conductance
alterparam hold = 0
reset
foreach target $settings
  setplot $sweep_slopes
  let goal = 1 / ($target * 1e3)
  let vc_found = -1
  let k = points - 1
  while k > 0
    if counted[k] and counted[k - 1]
      let g0 = 1 / resistance[k - 1]
      let g1 = 1 / resistance[k]
      if (g0 - goal) * (g1 - goal) le 0 and g0 ne g1
        let vc_found = vc_grid[k - 1] + (goal - g0) / (g1 - g0) * (vc_grid[k] - vc_grid[k - 1])
        let r_found = 1 / goal
        break
      end
    end
    let k = k - 1
  end

  * stop where the window holds no counted crossing
  if vc_found lt 0
    if $?setting_window
      echo "setting: VC = $vc_from V to $vc_to V, the window about the nominal setting, holds no counted crossing of $target kOhm"
      quit 1
    end
  end

  * or else the highest counted point within 1e-4 of the least abs(ln(R / T))
  * A flat R below the tuning range ties to about 1e-9, and the post reads
  * rounded files, so both take the highest VC of the tie, not its least distance.
  let reached = vc_found ge 0
  if vc_found lt 0
    let nearest = 1e30
    let k = 0
    while k < points
      if counted[k]
        let distance = abs(ln(resistance[k] * goal))
        if distance lt nearest
          let nearest = distance
        end
      end
      let k = k + 1
    end
    let k = points - 1
    while k ge 0
      if counted[k]
        let distance = abs(ln(resistance[k] * goal))
        if distance le nearest + 1e-4
          let vc_found = vc_grid[k]
          let r_found = resistance[k]
          break
        end
      end
      let k = k - 1
    end
  end
  let r_found_kohm = r_found / 1e3
  let vc_setting_{$target} = vc_found
  set vc_found = $&vc_found
  set r_found = $&r_found
  set reached = $&reached
  echo "setting_{$target}k_vc = $&vc_found"
  echo "setting_{$target}k_r_kohm = $&r_found_kohm"
  echo "setting_{$target}k_reached = $&reached"

  * check R at the setting with both ports moved by +-0.1 V
  alter vvc dc = $&vc_found
  alter vu dc = 0.1
  op
  let current = -i(ex)
  set plus_x = $&current
  let current = i(ey)
  set plus_y = $&current
  alter vu dc = -0.1
  op
  let r_check = 0.1 / ($plus_x + i(ex)) + 0.1 / ($plus_y - i(ey))
  let r_check_kohm = r_check / 1e3
  let r_check_error_pct = 100 * (r_check / $r_found - 1)
  echo "setting_{$target}k_r_check_kohm = $&r_check_kohm"
  let vc = $vc_found
  let r_kohm = $r_found / 1e3
  let reached = $reached
  wrdata setting_{$target}k.txt vc r_kohm reached r_check_kohm
  if abs(r_check_error_pct) gt 1
    echo "setting: R at VC = $&vc_found V is $&r_check_kohm kOhm, more than 1% from the sweep"
    quit 1
  end
end
alter vu dc = 0
