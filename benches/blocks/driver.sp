orpwaft driver block at the corner
* ==============================================================================
* driver.sp    Driver output resistance, one-UI pulse and far-end eye
* ==============================================================================

.param supply={vdd}
.csparam supply={supply}

.include ../../build/spice/driver.sp
.include ../../build/spice/receiver.sp
.include ../../channel/interposer.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdrive     vdd_drive  0           {supply}
Vrx        vdd_rx     0           {vdd_rx}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* PRBS7 frames (x^7 + x^6 + 1, seed 7F), pilot 1 and precharge 0 in every
* frame, 16 frames to cover the sequence once, then a lone one at 21 ns
Vsource    source_pwl 0           pwl(
+ 0p 0 90p 0 110p {supply} 215p {supply} 235p 0 965p 0 985p {supply} 1090p {supply} 1110p 0
+ 1340p 0 1360p {supply} 1465p {supply} 1485p 0 1965p 0 1985p {supply} 2215p {supply} 2235p 0
+ 2590p 0 2610p {supply} 2715p {supply} 2735p 0 2965p 0 2985p {supply} 3090p {supply} 3110p 0
+ 3215p 0 3235p {supply} 3340p {supply} 3360p 0 3840p 0 3860p {supply} 4465p {supply} 4485p 0
+ 4715p 0 4735p {supply} 4840p {supply} 4860p 0 5090p 0 5110p {supply} 5215p {supply} 5235p 0
+ 5465p 0 5485p {supply} 5590p {supply} 5610p 0 5715p 0 5735p {supply} 5965p {supply} 5985p 0
+ 6340p 0 6360p {supply} 6840p {supply} 6860p 0 6965p 0 6985p {supply} 7090p {supply} 7110p 0
+ 7215p 0 7235p {supply} 7340p {supply} 7360p 0 7590p 0 7610p {supply} 7715p {supply} 7735p 0
+ 7840p 0 7860p {supply} 8465p {supply} 8485p 0 8590p 0 8610p {supply} 8715p {supply} 8735p 0
+ 8840p 0 8860p {supply} 8965p {supply} 8985p 0 9465p 0 9485p {supply} 9840p {supply} 9860p 0
+ 10090p 0 10110p {supply} 10215p {supply} 10235p 0 10465p 0 10485p {supply} 10590p {supply}
+ 10610p 0 10840p 0 10860p {supply} 10965p {supply} 10985p 0 11340p 0 11360p {supply}
+ 11715p {supply} 11735p 0 11840p 0 11860p {supply} 12090p {supply} 12110p 0 12215p 0
+ 12235p {supply} 12340p {supply} 12360p 0 12590p 0 12610p {supply} 12965p {supply} 12985p 0
+ 13090p 0 13110p {supply} 13590p {supply} 13610p 0 13840p 0 13860p {supply} 14215p {supply}
+ 14235p 0 14590p 0 14610p {supply} 14840p {supply} 14860p 0 15090p 0 15110p {supply}
+ 15340p {supply} 15360p 0 15590p 0 15610p {supply} 15715p {supply} 15735p 0 15840p 0
+ 15860p {supply} 16215p {supply} 16235p 0 16340p 0 16360p {supply} 16465p {supply} 16485p 0
+ 16590p 0 16610p {supply} 16965p {supply} 16985p 0 17215p 0 17235p {supply} 17465p {supply}
+ 17485p 0 17590p 0 17610p {supply} 17715p {supply} 17735p 0 17965p 0 17985p {supply}
+ 18090p {supply} 18110p 0 18215p 0 18235p {supply} 18340p {supply} 18360p 0 18465p 0
+ 18485p {supply} 18590p {supply} 18610p 0 18840p 0 18860p {supply} 19840p {supply} 19860p 0
+ 20990p 0 21010p {supply} 21115p {supply} 21135p 0 )
Vhold      source     source_pwl  0
Rsource    source     in          200

* ------------------------------------------------------------------------------
* Driver, line and far end
* ------------------------------------------------------------------------------
* Both neighbours are held at 0 by their 50 ohm sources over the frames. After
* them they rise, then fall and rise again against the lone one, their edges
* shifted by v(shift) (ns) to meet its fronts at the transmit pad.
Xdriver    in         pad_tx      vdd_drive  0  driver
Cpad_tx    pad_tx     0           {150f*cap_tx}
Vsense     pad_tx     line_tx     0
Vshift     shift      0           0
Bagainst   against    0           V = pwl(time - 1e-9*v(shift), 0p, 0, 20490p, 0, 20510p, {supply},
+ 20990p, {supply}, 21010p, 0, 21115p, 0, 21135p, {supply}, 1u, {supply})
Rquiet_a   quiet_a    against     50
Rquiet_b   quiet_b    against     50
Cnear_a    quiet_a    0           {150f*cap_tx}
Cnear_b    quiet_b    0           {150f*cap_tx}
Xline      quiet_a    line_tx     quiet_b    far_a  pad_rx  far_b  interposer
Cpad_rx    pad_rx     0           {150f*cap_rx}
Cfar_a     far_a      0           {150f*cap_rx}
Cfar_b     far_b      0           {150f*cap_rx}
Xreceiver  pad_rx     rx_out      vdd_rx     0  receiver
Cload      rx_out     0           {1f*cap_rx}

* ------------------------------------------------------------------------------
* Output resistance
* ------------------------------------------------------------------------------
* The pad is held through Rforce for the operating points, then released.
* Vsense takes the receiver's feedback current out of the reading.
Vforce     force      0           0
Rforce     force      pad_tx      1e12

.option method=gear
.tran 1p 21.5n 0 0.5p

.control
* pull-down and pull-up at mid-swing, then 20 mV from each rail
alter Rforce = 1m
alter Vforce = $&supply/2
op
let rout_down_ohm = -v(pad_tx)/(i(Vforce) + i(Vsense))
echo rout_down_ohm = $&rout_down_ohm
alter Vhold = $&supply
op
let rout_up_ohm = (supply - v(pad_tx))/(i(Vforce) + i(Vsense))
echo rout_up_ohm = $&rout_up_ohm
alter Vforce = $&supply - 20m
op
let rout_up_rail_ohm = (supply - v(pad_tx))/(i(Vforce) + i(Vsense))
echo rout_up_rail_ohm = $&rout_up_rail_ohm
alter Vhold = 0
alter Vforce = 20m
op
let rout_down_rail_ohm = -v(pad_tx)/(i(Vforce) + i(Vsense))
echo rout_down_rail_ohm = $&rout_down_rail_ohm
alter Rforce = 1e12
alter Vforce = 0

* frames, paused after the first pilot to place the neighbours
stop when time > 1n
run
let launch = -1
meas tran launch when v(pad_tx)=supply/2 rise=1 to=600p
if launch < 100p
  echo measure failed: launch
  quit 1
end
let shift_ns = 1e9*(launch - 100p)
alter Vshift dc = $&shift_ns
delete all
resume

let drive_current = 1
meas tran drive_current avg i(Vdrive) from=100p to=20.1n
if drive_current > 0
  echo measure failed: drive_current
  quit 1
end
let driver_current_ma = -1e3*drive_current
let driver_pj_per_frame = -1e12*drive_current*supply*20n/16
echo driver_current_ma = $&driver_current_ma
echo driver_pj_per_frame = $&driver_pj_per_frame

* isolated one-UI pulse
* The first pilot (source crossings at 100 and 225 ps) follows the idle line
* and six zeros follow it. At the receive pad rise=1 is its leading front and
* fall=1 its trailing front.
let half = supply/2
let pulse_rise = -1
let pulse_fall = -1
let pulse_top = -1
meas tran pulse_rise when v(pad_rx)=half rise=1 to=600p
meas tran pulse_fall when v(pad_rx)=half fall=1 to=600p
meas tran pulse_top max v(pad_rx) from=100p to=600p
if (pulse_rise < 0) | (pulse_fall < pulse_rise) | (pulse_top < 0)
  echo measure failed: one-UI pulse
  quit 1
end
let pulse_width_ps = 1e12*(pulse_fall - pulse_rise)
let pulse_peak_pct = 100*pulse_top/supply
echo pulse_width_ps = $&pulse_width_ps
echo pulse_peak_pct = $&pulse_peak_pct

* the lone one, both neighbours switching against it
* Source crossings at 21000 and 21125 ps, fronts taken after 20.9 ns as above.
let against_rise = -1
let against_fall = -1
let against_top = -1
meas tran against_rise when v(pad_rx)=half rise=1 from=20.9n to=21.5n
meas tran against_fall when v(pad_rx)=half fall=1 from=20.9n to=21.5n
meas tran against_top max v(pad_rx) from=20.9n to=21.5n
if (against_rise < 0) | (against_fall < against_rise) | (against_top < 0)
  echo measure failed: one-UI pulse against the neighbours
  quit 1
end
let pulse_width_against_ps = 1e12*(against_fall - against_rise)
let pulse_peak_against_pct = 100*against_top/supply
echo pulse_width_against_ps = $&pulse_width_against_ps
echo pulse_peak_against_pct = $&pulse_peak_against_pct

* eye over every bit and every phase up to two UI after the bit starts
linearize v(pad_rx) v(source)
let low_one = vector(250)*0 + 10
let high_zero = vector(250)*0 - 10
let k = 0
while k < 160
  let start = 100 + k*125
  let window = v(pad_rx)[start, start + 249]
  if v(source)[start + 62] > supply/2
    let low_one = (low_one + window - abs(low_one - window))/2
  else
    let high_zero = (high_zero + window + abs(high_zero - window))/2
  end
  let k = k + 1
end
let opening = low_one - high_zero
let pad_eye_mv = 1000*vecmax(opening)
echo pad_eye_mv = $&pad_eye_mv
.endc

.end
