Colfold modulator block: capacitor ratio Cin/Cf in both ranges

* The modulator alone, with its summing nodes held at vcm by sources, as the
* OTA holds them. An AC run drives the inputs differentially and then the
* outputs, and the charge that reaches the summing nodes in each run gives
* Cin and Cf with every stray that the layout adds between those wires. The
* packet stays in reset and the crossbar open, as between folds.

.include $ROOT/ip/colfold_modulator.spice

* Supply and references, each reference through 1 kOhm
Vdda vdda 0 {vdd}
Vcm_src vcm_src 0 0.5
Rcm vcm_src vcm 1k
Vpkh_src vpkh_src 0 1.2
Rpkh vpkh_src vpkh 1k
Vpkl_src vpkl_src 0 0.3
Rpkl vpkl_src vpkl 1k

* Inputs at the sensor common mode, outputs at vcm
Vinp vinp 0 dc {vsensor/2} ac 0
Vinn vinn 0 dc {vsensor/2} ac 0
Voutp outp 0 dc 0.5 ac 0
Voutn outn 0 dc 0.5 ac 0

* Summing nodes held at vcm
Vsump sump 0 dc 0.5 ac 0
Vsumn sumn 0 dc 0.5 ac 0

* Static controls: range from rng, no autozero, crossbar open, packet in reset
Vrng rng 0 0
Vrng_b rng_b 0 {vdd}
Vaz az 0 0
Vaz_b az_b 0 {vdd}
Vconp conp 0 0
Vconp_b conp_b 0 {vdd}
Vconn conn 0 0
Vconn_b conn_b 0 {vdd}
Vstp stp 0 0
Vstp_b stp_b 0 {vdd}
Vrst rst 0 {vdd}
Vrst_b rst_b 0 0

* Device under test
Xmod vinp vinn sump sumn outp outn vcm vpkh vpkl rng rng_b az az_b
+ conp conp_b conn conn_b stp stp_b rst rst_b vdda 0 colfold_modulator

.control
set num_threads=1
set noaskquit
let supply = @vdda[dc]

* Each range in turn: charge from the inputs, then from the outputs. The
* currents are capacitive, so their imaginary parts carry the ratio.
foreach range 2 8
  if $range = 8
    alter vrng dc = $&supply
    alter vrng_b dc = 0
  end
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  alter @vinn[acphase] = 180
  ac lin 1 100k 100k
  let input = imag(i(vsump) - i(vsumn))
  set input_value = "$&input"
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0
  alter @voutn[acmag] = 0.5
  alter @voutp[acmag] = 0.5
  alter @voutp[acphase] = 180
  ac lin 1 100k 100k
  let feedback = imag(i(vsump) - i(vsumn))
  let ratio = $input_value/feedback
  alter @voutn[acmag] = 0
  alter @voutp[acmag] = 0
  if $range = 2
    let g2 = ratio
    set g2_value = "$&g2"
  else
    let g8 = ratio
    set g8_value = "$&g8"
  end
end

* Report the worse range's error with its sign
let error2 = ($g2_value/2 - 1)*100
let error8 = ($g8_value/8 - 1)*100
let ratio_error_pct = error2
if abs(error8) gt abs(error2)
  let ratio_error_pct = error8
end
echo "ratio_g2 = $g2_value"
echo "ratio_g8 = $g8_value"
echo "ratio_error_pct = $&ratio_error_pct"
.endc

.end
