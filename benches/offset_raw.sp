Colfold OTA offset before and after autozero

* The first operating point settles the autozero loop with both inputs at vcm, as
* in the channel. The OTA then runs in unity differential feedback at DC. Before
* autozero, both auxiliary gates sit at the mean of the stored levels, so the main
* and auxiliary pairs show their raw offset.
* After autozero, each gate keeps its own stored level. The differential input of
* the closed loop is the input-referred offset.

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice

* Supply and bias, 2 uA drawn out of the pin
Vdda vdda 0 {vdd}
Ibias ibias 0 2u
Ibias_cm ibias_cm 0 2u

* Common-mode reference through 1 kOhm
Vcm_src vcm_src 0 0.5
Rcm vcm_src vcm 1k

* Release control, swept from 0 to 2
* From 0 to 1 the hold switches open, and from 1 to 2 the differential feedback
* rises from none to unity. A DC sweep starts each point from the last solution,
* so the loop closes along its working branch.
Vrelease release 0 0

* Inputs at vcm, with the differential output fed back at unity
* Only the differential output is fed back, and the inputs keep vcm as their
* common mode, as the summing nodes do in the channel. Resistive feedback from
* each output made the input common mode follow the output's, and that loop had
* a second solution at ss_cold with both outputs at vdda.
Bfeedback_p inp 0 v = 0.5 - min(max(v(release) - 1, 0), 1) * (v(outp) - v(outn)) / 2
Bfeedback_n inn 0 v = 0.5 + min(max(v(release) - 1, 0), 1) * (v(outp) - v(outn)) / 2

* Common-mode loop holding the outputs at vcm
Xcmfb outp outn vcm cmc ibias_cm vdda 0 colfold_cmfb

* Autozero switch control, opened by the release sweep
Bhold az_hold 0 v = {vdd} * (1 - min(v(release), 1))

* Auxiliary gate levels, applied once the switches open
Vstore_p store_p 0 0.6
Vstore_n store_n 0 0.6
Rstore_p xota.azp store_p 1G
Rstore_n xota.azn store_n 1G

* Device under test
Xota inp inn outp outn cmc az_hold ibias vdda 0 colfold_ota

* Start the Newton steps near the operating point
* The kit resistor's voltage coefficient overflows when the first-stage outputs
* start far from their level.
.nodeset v(outp)=0.5 v(outn)=0.5 v(xota.o1p)=0.6 v(xota.o1n)=0.6 v(xcmfb.sense)=0.5
.option itl1=1000

* Start each operating point with source stepping
* In some mismatch samples the first Newton steps from zero overflowed the voltage
* coefficient of a res_xhigh_po segment, and at ss_cold gmin stepping wandered into
* the same overflow at the first point of the release sweep.
.options noopiter gminsteps=0

.control
set num_threads=1
set noaskquit

* Settle the autozero loop and read its levels
op
let hp = v(xota.azp)
let hn = v(xota.azn)
let centre = (hp + hn) / 2
set hold_p = "$&hp"
set hold_n = "$&hn"
set hold_centre = "$&centre"

* Offset before autozero, both gates released to the centre
alter vstore_p dc = $hold_centre
alter vstore_n dc = $hold_centre
dc vrelease 0 2 0.1
let before_mv = 1000 * (v(inp)[20] - v(inn)[20])
let before_cm = (v(outp)[20] + v(outn)[20]) / 2
set before_value = "$&before_mv"
set before_cm_value = "$&before_cm"

* Offset after autozero, each gate released to its stored level
alter vstore_p dc = $hold_p
alter vstore_n dc = $hold_n
dc vrelease 0 2 0.1
let after_mv = 1000 * (v(inp)[20] - v(inn)[20])
let after_cm = (v(outp)[20] + v(outn)[20]) / 2

* Refuse an operating point with the outputs away from the common mode
* Each analysis starts a new plot, so the first reading travels in variables.
let before_cm = $before_cm_value
if abs(before_cm - 0.5) lt 0.05 & abs(after_cm - 0.5) lt 0.05
  echo "offset_before_mv = $before_value"
  echo "offset_after_mv = $&after_mv"
else
  echo "false operating point: output common mode $before_cm_value V before, $&after_cm V after"
end
.endc

.end
