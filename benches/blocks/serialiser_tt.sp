* serialiser design deck, tt 0.700 V 25 C
* ==============================================================================
* serialiser_tt.sp    Serialiser timing, load and energy at tt
* ==============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../build/cells/waft_mux.spice
.include ../../build/cells/waft_de.spice
.include ../../build/cells/des_tap.spice
.include ../../build/cells/ser_load_true.spice
.include ../../build/cells/ser_load_invert.spice
.include ../../build/cells/ser_en_gate.spice
.include ../../build/cells/ser_en_driver.spice
.include ../../build/spice/unit.sp
.include ../../build/spice/serialiser.sp

.param wire_scale=1 res_tx=1 cap_tx=1
.param supply=0.70 bias_n=0.3437 bias_p=0.3503
.options temp=25 tnom=25

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* The references are DC here and come from the bias block on the die. They give
* TU = 125 ps with the units loaded as in the serialiser.
Vserialiser  vdd_ser  0  {supply}
Vbench       vdd      0  {supply}
Vrefn        vrefn    0  {bias_n}
Vrefp        vrefp    0  {bias_p}

* ------------------------------------------------------------------------------
* Word clock and data from the logic
* ------------------------------------------------------------------------------
* Data change on the falling edge of the word clock.
Vwclk  source_wclk 0 PWL(0 0 190p 0 210p 0.7 815p 0.7 835p 0 1440p 0 1460p 0.7 2065p 0.7 2085p 0
+ 2690p 0 2710p 0.7 3315p 0.7 3335p 0 3940p 0 3960p 0.7 4565p 0.7 4585p 0 5190p 0 5210p 0.7
+ 5815p 0.7 5835p 0 6440p 0 6460p 0.7 7065p 0.7 7085p 0 7690p 0 7710p 0.7 8315p 0.7 8335p 0 8940p 0
+ 8960p 0.7 9565p 0.7 9585p 0 10190p 0 10210p 0.7 10815p 0.7 10835p 0 11440p 0 11460p 0.7 12065p 0.7
+ 12085p 0 12690p 0 12710p 0.7 13315p 0.7 13335p 0 13940p 0 13960p 0.7 14565p 0.7 14585p 0 15190p 0
+ 15210p 0.7 15815p 0.7 15835p 0)
Rwclk  source_wclk wclk 200
Vd0    source_d0 0 PWL(0 0 815p 0 835p 0.7 2065p 0.7 2085p 0 3315p 0 3335p 0.7 4565p 0.7 4585p 0
+ 5815p 0 5835p 0.7 7065p 0.7 7085p 0 8315p 0 8335p 0.7 9565p 0.7 9585p 0 10815p 0 10835p 0.7
+ 12065p 0.7 12085p 0 13315p 0 13335p 0.7)
Rd0    source_d0 d0 200
Vd1    source_d1 0 PWL(0 0 815p 0 835p 0.7 2065p 0.7 2085p 0 4565p 0 4585p 0.7 5815p 0.7 5835p 0
+ 7065p 0 7085p 0.7 9565p 0.7 9585p 0 10815p 0 10835p 0.7 13315p 0.7 13335p 0)
Rd1    source_d1 d1 200
Vd2    source_d2 0 PWL(0 0 815p 0 835p 0.7 2065p 0.7 2085p 0 3315p 0 3335p 0.7 4565p 0.7 4585p 0
+ 7065p 0 7085p 0.7 10815p 0.7 10835p 0 12065p 0 12085p 0.7 13315p 0.7 13335p 0)
Rd2    source_d2 d2 200
Vd3    source_d3 0 PWL(0 0 815p 0 835p 0.7 2065p 0.7 2085p 0 4565p 0 4585p 0.7 5815p 0.7 5835p 0
+ 7065p 0 7085p 0.7 10815p 0.7 10835p 0 13315p 0 13335p 0.7)
Rd3    source_d3 d3 200
Vd4    source_d4 0 PWL(0 0 815p 0 835p 0.7 2065p 0.7 2085p 0 3315p 0 3335p 0.7 4565p 0.7 4585p 0
+ 7065p 0 7085p 0.7 10815p 0.7 10835p 0 12065p 0 12085p 0.7 13315p 0.7 13335p 0)
Rd4    source_d4 d4 200
Vd5    source_d5 0 PWL(0 0 815p 0 835p 0.7 2065p 0.7 2085p 0 4565p 0 4585p 0.7 5815p 0.7 5835p 0
+ 7065p 0 7085p 0.7 10815p 0.7 10835p 0 13315p 0 13335p 0.7)
Rd5    source_d5 d5 200
Vd6    source_d6 0 PWL(0 0 815p 0 835p 0.7 2065p 0.7 2085p 0 3315p 0 3335p 0.7 4565p 0.7 4585p 0
+ 7065p 0 7085p 0.7 9565p 0.7 9585p 0 10815p 0 10835p 0.7 12065p 0.7 12085p 0 13315p 0 13335p 0.7)
Rd6    source_d6 d6 200
Vd7    source_d7 0 PWL(0 0.7 2065p 0.7 2085p 0 4565p 0 4585p 0.7 5815p 0.7 5835p 0 7065p 0 7085p 0.7
+ 8315p 0.7 8335p 0 10815p 0 10835p 0.7 13315p 0.7 13335p 0)
Rd7    source_d7 d7 200

* ------------------------------------------------------------------------------
* Serialiser and the first stage of the line driver
* ------------------------------------------------------------------------------
Xserialiser  d0 d1 d2 d3 d4 d5 d6 d7 wclk vrefn vrefp sout vdd_ser 0  serialiser
Nline_p      line_in sout vdd vdd  pmos_rvt l=20n nfin=4
Nline_n      line_in sout 0   0    nmos_rvt l=20n nfin=4
Cline        sout    0   0.5f

.tran 1p 15500p 0 0.5p

.control
run
if length(time) < 100
  echo simulation_failed = 1
  quit 1
end
let vdd = 0.70
let frames = 12
compose words values 128 255 0 85 170 1 254 127 60 195 150 105
let unit = 125p
let half = vdd / 2
let failures = 0
let word_errors = 0
let glitch = 0
let pilots = vector(frames)

* release and pilot of every frame
let f = 0
while f < frames
  let edge = 200p + f * 1250p
  let tp = -1
  meas tran tp when v(xserialiser.sel)=$&half fall=1 from=$&edge
  let release = tp
  let tp = -1
  meas tran tp when v(sout)=$&half rise=1 from=$&release
  if release < 0 | tp < 0
    let failures = failures + 1
  end
  let pilots[f] = tp
  let f = f + 1
end

* slot centres from the pilot, and the line between frames
let f = 0
while f < frames
  let pilot = pilots[f]
  let word = words[f]
  let wrong = 0
  let k = -1
  while k < 9
    if k < 0
      let bit = 1
    else
      let bit = floor(word / 2^k) - 2 * floor(word / 2^(k + 1))
    end
    if k > 7
      let bit = 0
    end
    let at = pilot + (k + 1.5) * unit
    let tp = -10
    meas tran tp find v(sout) at=$&at
    if tp < -5
      let failures = failures + 1
    end
    if (tp > half) <> (bit > 0.5)
      let wrong = 1
    end
    let k = k + 1
  end
  let word_errors = word_errors + wrong
  if f < frames - 1
    let from = pilot + 9.5 * unit
    let to = pilots[f + 1] - 0.5 * unit
    let tp = -1
    meas tran tp max v(sout) from=$&from to=$&to
    if tp > glitch
      let glitch = tp
    end
  end
  let f = f + 1
end

* unit spacing, pilot to D7, and the data grid against the pilot
let last_rise = -1
let d1_rise = -1
let d7_rise = -1
let en_fall = -1
let en_rise = -1
let sel_rise = -1
let sel_fall = -1
let charge = 1
let pilot = pilots[0]
let from = pilot + 1.5 * unit
meas tran last_rise when v(sout)=$&half rise=1 from=$&from
let tu = (last_rise - pilot) / 8
let pilot = pilots[4]
let from = pilot + 1.5 * unit
meas tran d1_rise when v(sout)=$&half rise=1 from=$&from
let from = pilot + 7.5 * unit
meas tran d7_rise when v(sout)=$&half rise=1 from=$&from
let lead = (d1_rise - pilot) - (d7_rise - d1_rise) / 3

* EN low time and load of 0xFF, which moves every unit output
let edge = 1450p
meas tran en_fall when v(xserialiser.en_select)=$&half fall=1 from=$&edge
meas tran en_rise when v(xserialiser.en_select)=$&half rise=1 from=$&en_fall
meas tran sel_rise when v(xserialiser.sel)=$&half rise=1 from=$&edge
meas tran sel_fall when v(xserialiser.sel)=$&half fall=1 from=$&sel_rise
let low = 0.1 * vdd
let high = 0.9 * vdd
let load_end = 0
let tp = -1
meas tran tp when v(xserialiser.chain0)=$&high rise=1 from=$&sel_rise
if tp < 0
  let failures = failures + 1
end
if tp > load_end
  let load_end = tp
end
let tp = -1
meas tran tp when v(xserialiser.chain1)=$&low fall=1 from=$&sel_rise
if tp < 0
  let failures = failures + 1
end
if tp > load_end
  let load_end = tp
end
let tp = -1
meas tran tp when v(xserialiser.chain2)=$&high rise=1 from=$&sel_rise
if tp < 0
  let failures = failures + 1
end
if tp > load_end
  let load_end = tp
end
let tp = -1
meas tran tp when v(xserialiser.chain3)=$&low fall=1 from=$&sel_rise
if tp < 0
  let failures = failures + 1
end
if tp > load_end
  let load_end = tp
end
let tp = -1
meas tran tp when v(xserialiser.chain4)=$&high rise=1 from=$&sel_rise
if tp < 0
  let failures = failures + 1
end
if tp > load_end
  let load_end = tp
end
let tp = -1
meas tran tp when v(xserialiser.chain5)=$&low fall=1 from=$&sel_rise
if tp < 0
  let failures = failures + 1
end
if tp > load_end
  let load_end = tp
end
let tp = -1
meas tran tp when v(xserialiser.chain6)=$&high rise=1 from=$&sel_rise
if tp < 0
  let failures = failures + 1
end
if tp > load_end
  let load_end = tp
end
let tp = -1
meas tran tp when v(xserialiser.chain7)=$&low fall=1 from=$&sel_rise
if tp < 0
  let failures = failures + 1
end
if tp > load_end
  let load_end = tp
end
let tp = -1
meas tran tp when v(xserialiser.pilot)=$&low fall=1 from=$&sel_rise
if tp < 0
  let failures = failures + 1
end
if tp > load_end
  let load_end = tp
end

* energy from the serialiser supply over whole frames
let start = 1450p
let finish = 15200p
meas tran charge integ i(vserialiser) from=$&start to=$&finish
if last_rise < 0 | d1_rise < 0 | d7_rise < 0 | en_fall < 0 | en_rise < 0
  let failures = failures + 1
end
if sel_rise < 0 | sel_fall < 0 | charge > 0
  let failures = failures + 1
end

let load_ps = (load_end - sel_rise) * 1e12
let load_slack_ps = (sel_fall - load_end) * 1e12
let tu_ps = tu * 1e12
let pilot_lead_ps = lead * 1e12
let en_low_ps = (en_rise - en_fall) * 1e12
let glitch_mv = glitch * 1e3
let energy_pj_frame = -charge * vdd / (frames - 1) * 1e12
echo load_ps = $&load_ps
echo load_slack_ps = $&load_slack_ps
echo word_errors = $&word_errors
echo tu_ps = $&tu_ps
echo pilot_lead_ps = $&pilot_lead_ps
echo en_low_ps = $&en_low_ps
echo glitch_mv = $&glitch_mv
echo energy_pj_frame = $&energy_pj_frame
echo measure_failures = $&failures
.endc

.end
