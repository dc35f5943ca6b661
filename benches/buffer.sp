Maazo buffer gain, loop phase margin and path gain

* Supplies and references
Vsupply vdd 0 {vdd}
Vcompare compare 0 {vdd}
Vcm vcmsource 0 0.8
Rcm vcmsource vcm 50

* Loop-filter outputs at the 0.2 V zero level, through the stack's switch resistance
Vlevelp levelp 0 0.2
Vleveln leveln 0 0.2
Vstatep statep levelp pwl(0 0 1 0)
Vstaten staten leveln pwl(0 0 1 0)
Rfilterp statep inp 2k
Rfiltern staten inn 2k
Cfilterp inp 0 0.5p
Cfiltern inn 0 0.5p

* Controls, each a level with a waveform on top
Vreadlevel readlevel 0 {vdd}
Vzerolevel zerolevel 0 0
Vreadwave read readlevel pwl(0 0 1 0)
Vzerowave zero zerolevel pwl(0 0 1 0)

Xdut inp inn outp outn read zero vcm vdd 0 maazo_buffer

* Load the far plates with the comparator's second pair, top plates near balance
Vtopp topp 0 0.8002
Vtopn topn 0 0.7998
Vstrobe strobe 0 0
.include $ROOT/cells/maazo_comparator.spice
Xload strobe topp topn outp outn decisionp decisionn compare 0 maazo_comparator

* Force the follower's two loop nodes in AC only, through 1 F, for the loop gain
Vforcecontrol forcecontrol 0 dc 0 ac 0
Vforcedrive forcedrive 0 dc 0 ac 0
Cforcecontrol forcecontrol xdut.controlp 1e-21
Cforcedrive forcedrive xdut.drivep 1e-21

* Converge tightly, because the gain is a derivative of a swept operating point and the first points of a
* sweep at the default tolerance can stop short by enough to move it by a tenth.
.option reltol=1e-6

.control
* Keep results in the constant plot, which every analysis can see
let supply = @vsupply[dc]
let lowest = vector(2)
let margins = vector(2)
let state = 0
let crossing = -1
let phase_at_crossing = 0
let before_first = 10
let after_first = 10
let before_second = 10
let after_second = 10
let charge = 1

* Measure the bias current of both sides while reading
op
let bias_current_ua = -1e6*i(vsupply)
echo bias_current_ua = $&bias_current_ua

* Sweep each side over the loop-filter window while reading
echo sweeping the gain of each side
dc vlevelp 0.1 0.3 0.005
let gainp = deriv(v(xdut.nearp))
let lowest[0] = vecmin(gainp)
dc vleveln 0.1 0.3 0.005
let gainn = deriv(v(xdut.nearn))
let lowest[1] = vecmin(gainn)
let gain_min = vecmin(lowest)
echo gain_min = $&gain_min

* Take the loop gain of the positive follower from its two-node admittance matrix
* T = -Yxo Yox/(Yxx Yoo), with x the shunt gate and o the follower output, equals the return
* ratio of the loop and keeps every load, including the hold capacitor and the comparator.
echo measuring the loop gain while reading and while zeroing
alter cforcecontrol = 1
alter cforcedrive = 1
while state < 2
  if state = 1
    alter vreadlevel dc = 0
    alter vzerolevel dc = $&supply
  end
  alter vforcecontrol ac = 1
  alter vforcedrive ac = 0
  ac dec 20 1e3 1e10
  let yxx = i(vforcecontrol)
  let yox = i(vforcedrive)
  set plotx = $curplot
  alter vforcecontrol ac = 0
  alter vforcedrive ac = 1
  ac dec 20 1e3 1e10
  let yxo = i(vforcecontrol)
  let yoo = i(vforcedrive)
  let loop = -{$plotx}.yox*yxo/({$plotx}.yxx*yoo)
  let magnitude = abs(loop)
  let phase = 180/pi*cph(loop)
  let crossing = -1
  meas ac crossing when magnitude=1 fall=1 > /dev/null
  if crossing < 0
    echo no unity loop gain found
    quit 1
  end
  let phase_at_crossing = 1
  meas ac phase_at_crossing find phase at=$&crossing > /dev/null
  if phase_at_crossing > 0
    echo no phase found at unity loop gain
    quit 1
  end
  let margins[state] = 180 + phase_at_crossing
  let state = state + 1
end
let reading = margins[0]
let zeroing = margins[1]
echo margins while reading and while zeroing: $&reading $&zeroing degrees
let phase_margin_deg = vecmin(margins)
echo phase_margin_deg = $&phase_margin_deg
alter cforcecontrol = 1e-21
alter cforcedrive = 1e-21
alter vreadlevel dc = 0
alter vzerolevel dc = 0

* Run two fine conversions at 20 MHz
* Zero in f6 and f7, read in the first half of f8, then six strobes in f0 to f5 while the
* coupling capacitors hold. The state is +50/-50 mV a side, then -30/+30 mV.
echo running two fine conversions
alter vzerowave pwl = [ 0 $&supply 99.9n $&supply 100.1n 0 449.9n 0 450.1n $&supply 549.9n $&supply 550.1n 0 ]
alter vreadwave pwl = [ 0 0 99.9n 0 100.1n $&supply 124.9n $&supply 125.1n 0 549.9n 0 550.1n $&supply 574.9n $&supply 575.1n 0 ]
alter vstatep pwl = [ 0 0 99.9n 0 100.1n 0.05 125.1n 0.05 125.3n 0 549.9n 0 550.1n -0.03 575.1n -0.03 575.3n 0 ]
alter vstaten pwl = [ 0 0 99.9n 0 100.1n -0.05 125.1n -0.05 125.3n 0 549.9n 0 550.1n 0.03 575.1n 0.03 575.3n 0 ]
alter vstrobe pulse = [ 0 $&supply 150n 0.2n 0.2n 24.8n 50n 6 ]
tran 0.05n 1000n
let far = v(outp) - v(outn)
meas tran before_first find far at=99n > /dev/null
meas tran after_first find far at=440n > /dev/null
meas tran before_second find far at=549n > /dev/null
meas tran after_second find far at=990n > /dev/null
let found = abs(before_first) + abs(after_first) + abs(before_second) + abs(after_second)
if found > 1
  echo a far-plate level was not found
  quit 1
end
let path_gain = ((after_first - before_first)/0.1 + (after_second - before_second)/(-0.06))/2
echo path_gain = $&path_gain

* Scale the charge of one fine conversion to 32 a conversion at 50 kS/s
meas tran charge integ i(vsupply) from=450n to=900n > /dev/null
if charge > 0
  echo no supply charge found
  quit 1
end
let power_uw = -1e6*supply*charge*32*50e3
echo power_uw = $&power_uw
.endc
.end
