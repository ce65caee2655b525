* Colfold channel with its pads, references and bias

* Every bench that runs the channel places one or more of these. The inputs
* come in before the 1 kOhm pad resistors, and vinp, vinn are the pins after
* the pads. Node 0 is both grounds.
.subckt channel_core input_p input_n vinp vinn outp outn
+ az_hold cmp_hold az conp conn stp rst rng cmp_up cmp_dn vdda vddd

* Pads
rpad_p input_p vinp 1k
cpad_p vinp 0 2p
rpad_n input_n vinn 1k
cpad_n vinn 0 2p

* References, each through 1 kOhm
vvcm vcm_source 0 0.5
rvcm vcm_source vcm 1k
vvthp vthp_source 0 0.65
rvthp vthp_source vthp 1k
vvthn vthn_source 0 0.35
rvthn vthn_source vthn 1k
vvpkh vpkh_source 0 1.2
rvpkh vpkh_source vpkh 1k
vvpkl vpkl_source 0 0.3
rvpkl vpkl_source vpkl 1k

* Bias, 2 uA drawn out of each pin
iota ibias_ota 0 2u
icmfb ibias_cmfb 0 2u
iup ibias_up 0 2u
idn ibias_dn 0 2u

* Channel, with its kit switch drivers and both comparators
xchannel vinp vinn outp outn vcm vthp vthn vpkh vpkl ibias_ota ibias_cmfb ibias_up ibias_dn
+ az_hold cmp_hold az conp conn stp rst rng cmp_up cmp_dn vdda 0 vddd 0 colfold_channel

* Hold the CMFB sense node for the operating point
* res_xhigh_po admits a false DC solution with the sense node far off, near
* -1e15 V, which a nodeset does not always prevent. .ic clamps it during a
* transient's operating point only and frees it at t = 0, before az opens.
.ic v(xchannel.xcmfb.sense)=0.5
.ends channel_core

* Start every operating point with source stepping
* In some mismatch samples the first Newton steps from zero, and in others gmin
* stepping, overflowed the voltage coefficient of a res_xhigh_po segment, which
* ngspice reports as an error although the search then converges. Source
* stepping met no such overflow in the samples that showed it.
.options noopiter gminsteps=0
