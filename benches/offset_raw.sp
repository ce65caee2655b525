Colfold OTA offset before and after autozero

* The first operating point settles the autozero loop with both inputs at vcm, as
* in the channel. The OTA then runs in unity feedback at DC. Before autozero, both auxiliary gates sit at the
* mean of the stored levels, so the main and auxiliary pairs show their raw offset.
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

* Inputs held at vcm while the autozero loop settles, as the summing nodes are
Vsum sum 0 0.5
Rtie_p inp sum 1m
Rtie_n inn sum 1m

* Unity feedback at DC once the inputs are freed
Rfb_n outp inn 1G
Cfb_n inn 0 1
Rfb_p outn inp 1G
Cfb_p inp 0 1

* Common-mode loop holding the outputs at vcm
Xcmfb outp outn vcm cmc ibias_cm vdda 0 colfold_cmfb

* Autozero switch control
Vhold az_hold 0 {vdd}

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

* Start each operating point with gmin stepping
* In some mismatch samples the first Newton steps from zero overflowed the voltage
* coefficient of a res_xhigh_po segment, as in the packet bench.
.options noopiter

.control
set noaskquit

* Settle the autozero loop and read its levels
op
let hp = v(xota.azp)
let hn = v(xota.azn)
let centre = (hp + hn) / 2
set hold_p = "$&hp"
set hold_n = "$&hn"
set hold_centre = "$&centre"

* Offset before autozero, both gates at the centre
alter vstore_p dc = $hold_centre
alter vstore_n dc = $hold_centre
alter vhold dc = 0
alter rtie_p = 1e15
alter rtie_n = 1e15
op
let before_mv = 1000 * (v(inp) - v(inn))
let before_cm = (v(outp) + v(outn)) / 2
set before_value = "$&before_mv"
set before_cm_value = "$&before_cm"

* Offset after autozero, each gate at its stored level
alter vstore_p dc = $hold_p
alter vstore_n dc = $hold_n
op
let after_mv = 1000 * (v(inp) - v(inn))
let after_cm = (v(outp) + v(outn)) / 2

* Refuse an operating point with the outputs away from the common mode
* Each op starts a new plot, so the first reading travels in variables.
let before_cm = $before_cm_value
if abs(before_cm - 0.5) lt 0.05 & abs(after_cm - 0.5) lt 0.05
  echo "offset_before_mv = $before_value"
  echo "offset_after_mv = $&after_mv"
else
  echo "false operating point: output common mode $before_cm_value V before, $&after_cm V after"
end
.endc

.end
