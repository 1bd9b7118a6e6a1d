* @TITLE@
@MODELS@
.temp @TEMP@
@INCLUDES@

vsupply vin 0 @VDD@

* output impedance, an AC current into OUT and no DC load
ibias1 vin bias1 @UNIT@
vinput1 in1 0 0
xprobe in1 out1 vin 0 bias1 @BUFFER@
iprobe 0 out1 dc 0 ac 1

* gain from IN to OUT, which shows a clipped output
ibias2 vin bias2 @UNIT@
vinput2 in2 0 dc 0 ac 1
xgain in2 out2 vin 0 bias2 @BUFFER@

.control
set num_threads=1
foreach input @INPUTS@
  alter vinput1 dc = $input
  alter vinput2 dc = $input
  op
  set out = "$&v(out1)"
  set m1 = "$&@M1_CURRENT@"
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let ro = mag(v(out1))
  let gain = mag(v(out2))
  echo "buffers_point in_v = $input out_v = $out m1_a = $m1 ro_ohm = $&ro gain = $&gain"
  destroy all
end
.endc
.end
