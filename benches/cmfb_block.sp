Colfold CMFB block: static output common-mode error

* The CMFB alone, with its outputs held by sources at 0.3 V differential, the
* window's edge. One side of the OTA's folding node is copied from kit devices:
* the fixed sinks with their cascoded diode, the steered sink on cmc, the NMOS
* cascode with its gate bias, and 6 uA from the two input pairs. Their sizes
* must follow ip/colfold_ota.spice. In the channel the common-mode loop settles
* where the cascode carries the first stage's 2 uA. A DC sweep of the output
* common mode finds that level, and its distance from vcm is the loop's static
* error.

.include $ROOT/ip/colfold_cmfb.spice

* Supplies and bias, 2 uA drawn out of the pin
Vdda vdda 0 {vdd}
Ibias ibias 0 2u

* Reference through 1 kOhm
Vcm_src vcm_src 0 0.5
Rcm vcm_src vcm 1k

* Outputs at a swept common mode, 0.3 V apart
Vocm ocm 0 0.5
Vhalf_p outp ocm 0.15
Vhalf_n ocm outn 0.15

* Device under test
Xcmfb outp outn vcm cmc ibias vdda 0 colfold_cmfb

* One side of the OTA's folding node
Ipairs vdda fold 6u
Xfixed fold biasn 0 0 sky130_fd_pr__nfet_01v8 l=10 w=3 m=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsteered fold cmc 0 0 sky130_fd_pr__nfet_01v8 l=4 w=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcascode o1 cascb fold 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vo1 o1 0 0.6

* The OTA's cascode gate, 1 uA through 300 kOhm and a diode
Icascode vdda cascb 1u
Xrcascode cascb cascd 0 sky130_fd_pr__res_xhigh_po w=0.69 l=150
Xdiode cascd cascd 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The fixed sinks' diode, 2 uA under a copy of the cascode
Ifixed vdda biasn 2u
Xfixed_cascode biasn cascb lowbn 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfixed_diode lowbn biasn 0 0 sky130_fd_pr__nfet_01v8 l=10 w=3 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set num_threads=1
set noaskquit
save v(cmc) v(xcmfb.sense) i(vo1) v(vdda)

* Sweep the output common mode and find where the cascode carries 2 uA
* Steps of 0.5 mV let the sweep land on res_xhigh_po's false solution with cmc
* near -17 V at isolated points, so it steps by 5 mV and checks every point.
dc vocm 0.35 0.65 5m
let cascode = -i(vo1)
meas dc level when cascode=2u
let cm_error_mv = (level - 0.5)*1000

* Refuse a false operating point of cmc or the sense divider
meas dc sense_mid find v(xcmfb.sense) when cascode=2u
meas dc cmc_low min v(cmc)
meas dc cmc_high max v(cmc)
meas dc supply find v(vdda) at=0.5
if (abs(sense_mid - level) lt 0.05) & (cmc_low gt 0) & (cmc_high lt supply)
  echo "cm_error_mv = $&cm_error_mv"
else
  echo "false operating point: cmc from $&cmc_low to $&cmc_high V, sense node $&sense_mid V"
end
.endc

.end
