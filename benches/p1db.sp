KLAMP compression at 23 GHz, input power stepped in one transient
.include ../spice/klamp.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
lfeed sup feed 1n
rfeed feed vdd 0.5
iref vdd iref {iref_bias}

* TONE
* The 50 ohm source's EMF is the envelope env times a 23 GHz sine. env is a
* piecewise-linear source that the control section fills from the step table.
.param tone=23e9
.csparam tone={tone}
venv env 0 pwl(0 0 1 0)
bsrc src 0 v = v(env)*sin(2*pi*tone*time)
rsrc src rfin 50
rload rfout 0 50

* CORE AND ITS INDUCTORS
* The core is placed here rather than through klamp, so that the e1 pin can
* carry a probe for stage 1's emitter current. QR1's emitter also returns
* through e1, so the probe reads its 0.24 mA of bias with the array's.
xdut rfin rfout vdd 0 iref lb_in b1 e1 c1 c2 rail rail1 klamp_core
xinductors lb_in b1 e1_le c1 c2 rail rail1 0 klamp_inductors
vle e1 e1_le 0

.control
set num_threads=1

* STEPS
* Available power from first_dbm to last_dbm in steps of step_db, each held
* for a length in periods. The drive raises both stages' bias through the
* mirror loops, slowly: held at -20 dBm after -28 dBm, the gain was still
* 0.02 dB short of its final value after 1500 periods and under 0.01 dB after
* 2000 (scratch run of this deck, extracted core, tt). With the second
* release's higher gain the step at -22 dBm still moved 0.03 dB over the last
* 500 of 2000 periods (make p1db), so the steps from -24 dBm hold 4000 periods
* (174 ns).
let first_dbm = -40
let last_dbm = -12
let step_db = 2
let steps = (last_dbm - first_dbm)/step_db + 1
let lengths = vector(steps)
let index = 0
while index < steps
  let pin = first_dbm + step_db*index
  let lengths[index] = 4000
  if pin < -25
    let lengths[index] = 1000
  end
  if pin < -31
    let lengths[index] = 200
  end
  let index = index + 1
end
let ramp_periods = 2
let period = 1/tone

* 32 samples a period rather than 48 lowered the gain by 0.016 dB and its
* drop at -16 dBm by 0.02 dB (scratch runs of this deck, extracted core, tt).
let samples = 32

* ENVELOPE AND SCHEDULE
* Available power P gives an EMF amplitude of sqrt(8 R P) into R = 50 ohm.
* Each level holds for its length and moves to the next over ramp_periods,
* starting on a zero crossing of the sine.
let points = vector(4*steps)
echo "pin_dbm start_period stop_period" > p1db_steps.dat
let start = 0
let index = 0
while index < steps
  let pin = first_dbm + step_db*index
  let level = sqrt(8*50*1e-3*10^(pin/10))
  let stop = start + lengths[index]
  let points[4*index] = start*period
  if index > 0
    let points[4*index] = (start + ramp_periods)*period
  end
  let points[4*index + 1] = level
  let points[4*index + 2] = stop*period
  let points[4*index + 3] = level
  echo "$&pin $&start $&stop" >> p1db_steps.dat
  let start = stop
  let index = index + 1
end
alter @venv[pwl] = points

* TRANSIENT
* The run goes one period past the last stop at the last level. linearize
* dropped the last two samples of a 1.39 us run, and with them the end of the
* last window.
let tstep = period/samples
let tstop = (start + 1)*period
tran $&tstep $&tstop 0 $&tstep
linearize v(src) v(rfout) v(c1) v(e1) v(c2) i(vle)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat v(src) v(rfout) v(c1) v(e1) v(c2) i(vle)
.endc
.end
