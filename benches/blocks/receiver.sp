orpwaft receiver block at the corner
* ==============================================================================
* receiver.sp    Receiver pulse widths, edges and supply current
* ==============================================================================

.param supply={vdd_rx} swing={vdd}
.csparam supply={supply}
.csparam swing={swing}

.include ../../build/spice/receiver.sp
.include ../../channel/interposer.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vrx        vdd_rx     0           {supply}
Vload      vdd_load   0           {supply}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The source stands for the driver, at its 40 ohm and with 20 ps edges. An
* isolated one follows nine zeros and an isolated zero follows nine ones, as a
* pilot after an empty frame and a precharge after a full one do. 16 PRBS7
* frames follow (x^7 + x^6 + 1, seed 7F) for the supply current.
Vsource    source     0           pwl(
+ 0p 0 590p 0 610p {swing} 715p {swing} 735p 0 1840p 0 1860p {swing} 2965p {swing} 2985p 0
+ 3090p 0 3110p {swing} 4215p {swing} 4235p 0 4715p 0 4735p {swing} 4840p {swing} 4860p 0 5590p 0
+ 5610p {swing} 5715p {swing} 5735p 0 5965p 0 5985p {swing} 6090p {swing} 6110p 0 6590p 0
+ 6610p {swing} 6840p {swing} 6860p 0 7215p 0 7235p {swing} 7340p {swing} 7360p 0 7590p 0
+ 7610p {swing} 7715p {swing} 7735p 0 7840p 0 7860p {swing} 7965p {swing} 7985p 0 8465p 0
+ 8485p {swing} 9090p {swing} 9110p 0 9340p 0 9360p {swing} 9465p {swing} 9485p 0 9715p 0
+ 9735p {swing} 9840p {swing} 9860p 0 10090p 0 10110p {swing} 10215p {swing} 10235p 0 10340p 0
+ 10360p {swing} 10590p {swing} 10610p 0 10965p 0 10985p {swing} 11465p {swing} 11485p 0 11590p 0
+ 11610p {swing} 11715p {swing} 11735p 0 11840p 0 11860p {swing} 11965p {swing} 11985p 0 12215p 0
+ 12235p {swing} 12340p {swing} 12360p 0 12465p 0 12485p {swing} 13090p {swing} 13110p 0 13215p 0
+ 13235p {swing} 13340p {swing} 13360p 0 13465p 0 13485p {swing} 13590p {swing} 13610p 0 14090p 0
+ 14110p {swing} 14465p {swing} 14485p 0 14715p 0 14735p {swing} 14840p {swing} 14860p 0 15090p 0
+ 15110p {swing} 15215p {swing} 15235p 0 15465p 0 15485p {swing} 15590p {swing} 15610p 0 15965p 0
+ 15985p {swing} 16340p {swing} 16360p 0 16465p 0 16485p {swing} 16715p {swing} 16735p 0 16840p 0
+ 16860p {swing} 16965p {swing} 16985p 0 17215p 0 17235p {swing} 17590p {swing} 17610p 0 17715p 0
+ 17735p {swing} 18215p {swing} 18235p 0 18465p 0 18485p {swing} 18840p {swing} 18860p 0 19215p 0
+ 19235p {swing} 19465p {swing} 19485p 0 19715p 0 19735p {swing} 19965p {swing} 19985p 0 20215p 0
+ 20235p {swing} 20340p {swing} 20360p 0 20465p 0 20485p {swing} 20840p {swing} 20860p 0 20965p 0
+ 20985p {swing} 21090p {swing} 21110p 0 21215p 0 21235p {swing} 21590p {swing} 21610p 0 21840p 0
+ 21860p {swing} 22090p {swing} 22110p 0 22215p 0 22235p {swing} 22340p {swing} 22360p 0 22590p 0
+ 22610p {swing} 22715p {swing} 22735p 0 22840p 0 22860p {swing} 22965p {swing} 22985p 0 23090p 0
+ 23110p {swing} 23215p {swing} 23235p 0 23465p 0 23485p {swing} 24465p {swing} 24485p 0 )
Rsource    source     pad_tx      40

* ------------------------------------------------------------------------------
* Line
* ------------------------------------------------------------------------------
* Both neighbours are quiet, held at 0 by their 50 ohm sources.
Cpad_tx    pad_tx     0           {150f*cap_tx}
Rquiet_a   quiet_a    0           50
Rquiet_b   quiet_b    0           50
Cnear_a    quiet_a    0           {150f*cap_tx}
Cnear_b    quiet_b    0           {150f*cap_tx}
Xline      quiet_a    pad_tx      quiet_b    far_a  pad_rx  far_b  interposer
Cpad_rx    pad_rx     0           {150f*cap_tx}
Cfar_a     far_a      0           {150f*cap_tx}
Cfar_b     far_b      0           {150f*cap_tx}

* ------------------------------------------------------------------------------
* Receiver and its load
* ------------------------------------------------------------------------------
* The load stands for the first deserialiser unit: a 4-fin gate and the
* diffusion of a transmission-gate mux input.
Xreceiver  pad_rx     rx_out      vdd_rx     0  receiver
Nload_p    load_out   rx_out      vdd_load   vdd_load  pmos_rvt  l=20n  nfin=4
Nload_n    load_out   rx_out      0          0         nmos_rvt  l=20n  nfin=4
Cmux       rx_out     0           {1f*cap_tx}
Cnext      load_out   0           {1f*cap_tx}

.option method=gear
.tran 1p 24.8n 0 0.5p

.control
* idle, line at 0
op
let idle_ua = -1e6*i(Vrx)
echo idle_ua = $&idle_ua

run
let half = supply/2
let pad_half = swing/2
let one_rise = -1
let one_fall = -1
let zero_fall = -1
let zero_rise = -1
let rise_time = -1
let fall_time = -1
let pad_rise = -1
let pad_fall = -1
let rx_current = 1

* isolated one, then isolated zero
meas tran one_rise when v(rx_out)=half rise=1
meas tran one_fall when v(rx_out)=half fall=1
meas tran zero_fall when v(rx_out)=half fall=2
meas tran zero_rise when v(rx_out)=half rise=3
meas tran rise_time trig v(rx_out) val=0.1*supply rise=1 targ v(rx_out) val=0.9*supply rise=1
meas tran fall_time trig v(rx_out) val=0.9*supply fall=1 targ v(rx_out) val=0.1*supply fall=1
meas tran pad_rise when v(pad_rx)=pad_half rise=1
meas tran pad_fall when v(pad_rx)=pad_half fall=1

* frames
meas tran rx_current avg i(Vrx) from=4725p to=24725p

if (one_rise < 0) | (one_fall < 0) | (zero_fall < 0) | (zero_rise < 0) | (rise_time < 0) | (fall_time < 0) | (pad_rise < 0) | (pad_fall < 0) | (rx_current > 0)
  echo measure failed
  quit 1
end

let width_one_ps = 1e12*(one_fall - one_rise)
let width_zero_ps = 1e12*(zero_rise - zero_fall)
let dcd_ps = (width_one_ps - width_zero_ps)/2
let edge_rise_ps = 1e12*rise_time
let edge_fall_ps = 1e12*fall_time
let edge_ps = (edge_rise_ps + edge_fall_ps + abs(edge_rise_ps - edge_fall_ps))/2
let delay_rise_ps = 1e12*(one_rise - pad_rise)
let delay_fall_ps = 1e12*(one_fall - pad_fall)
let receiver_current_ua = -1e6*rx_current
let rx_pj_per_frame = -1e12*rx_current*supply*20n/16

echo width_one_ps = $&width_one_ps
echo width_zero_ps = $&width_zero_ps
echo dcd_ps = $&dcd_ps
echo edge_rise_ps = $&edge_rise_ps
echo edge_fall_ps = $&edge_fall_ps
echo edge_ps = $&edge_ps
echo delay_rise_ps = $&delay_rise_ps
echo delay_fall_ps = $&delay_fall_ps
echo receiver_current_ua = $&receiver_current_ua
echo rx_pj_per_frame = $&rx_pj_per_frame
.endc

.end
