Colfold OTA block: open-loop DC gain in unity feedback

* The OTA alone. Each output returns to the opposite input through 1 GOhm with
* 1 F to ground, which closes the loop at DC and leaves it open for the AC run.
* The CMFB schematic drives cmc, so that the sinks steered by cmc sit where
* they sit in the channel. Autozero settles first, as in the channel, and its levels
* are then kept on the auxiliary gates through 1 GOhm while the switches are open.

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice

* Supply and bias, 2 uA drawn out of the pin
Vdda vdda 0 {vdd}
Ibias ibias 0 2u
Ibias_cm ibias_cm 0 2u

* Common-mode reference through 1 kOhm
Vcm_src vcm_src 0 0.5
Rcm vcm_src vcm 1k

* Unity feedback at DC, with the AC input in series
Rfb_n outp fb_n 1G
Cfb_n fb_n 0 1
Vac_n inn fb_n dc 0 ac -0.5
Rfb_p outn fb_p 1G
Cfb_p fb_p 0 1
Vac_p inp fb_p dc 0 ac 0.5

* Common-mode loop holding the outputs at vcm
Xcmfb outp outn vcm cmc ibias_cm vdda 0 colfold_cmfb

* Autozero switch controls
Vhold az_hold 0 {vdd}

* Auxiliary gate levels after autozero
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

.control
set num_threads=1
set noaskquit
let supply = @vdda[dc]

* Settle the autozero loop and keep its levels
op
let hp = v(xota.azp)
let hn = v(xota.azn)
set hold_p = "$&hp"
set hold_n = "$&hn"
alter vstore_p dc = $hold_p
alter vstore_n dc = $hold_n
alter vhold dc = 0

* Open-loop gain at 1 Hz, total and first stage
ac dec 10 1 10
let a = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let a1 = db((v(xota.o1p)-v(xota.o1n))/(v(inp)-v(inn)))
let a_db = a[0]
let a1_db = a1[0]
set a_value = "$&a_db"
set a1_value = "$&a1_db"

* Refuse an operating point with the outputs away from the common mode
op
let out_cm = (v(outp)+v(outn))/2
let out_diff = v(outp)-v(outn)
if abs(out_cm - 0.5) lt 0.05 & abs(out_diff) lt 0.01
  echo "a1_db = $a1_value"
  echo "a_db = $a_value"
else
  echo "false operating point: output common mode $&out_cm V, differential $&out_diff V"
end
.endc

.end
