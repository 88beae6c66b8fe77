bias_sinks: the eight sink currents of the bias cell against IREF, each into a consumer's diode
.include cells/bias.sp
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Iref vdd iref dc 10u
xdut iref vref vref2 vg1 vg2 ib_a1 ib_a2 ib_s1 ib_s2 ib_s3 ib_buf ib_servo ib_dac vdd 0 bias

* CONSUMER DIODES
xload_a1 load_a1 load_a1 vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_a1 load_a1 ib_a1 0
xload_a2 load_a2 load_a2 vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_a2 load_a2 ib_a2 0
xload_s1 load_s1 load_s1 vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_s1 load_s1 ib_s1 0
xload_s2 load_s2 load_s2 vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_s2 load_s2 ib_s2 0
xload_s3 load_s3 load_s3 vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_s3 load_s3 ib_s3 0
xload_buf load_buf load_buf vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_buf load_buf ib_buf 0
xload_servo load_servo load_servo vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_servo load_servo ib_servo 0
xload_dac load_dac load_dac vdd vdd sg13_hv_pmos w=4u l=2u
Vsense_dac load_dac ib_dac 0

.control
set num_threads=1
op

* worst sink against the 10 uA reference, in either direction
let low = i(vsense_a1)/10u
let high = low
let worst = abs(low-1)*100
foreach sink a1 a2 s1 s2 s3 buf servo dac
  let ratio = i(vsense_$sink)/10u
  let error = abs(ratio-1)*100
  if error gt worst
    let worst = error
  end
  if ratio lt low
    let low = ratio
  end
  if ratio gt high
    let high = ratio
  end
end
let sink_low_pct = (low-1)*100
let sink_high_pct = (high-1)*100
echo "sink_low_pct = $&sink_low_pct"
echo "sink_high_pct = $&sink_high_pct"
echo "sink_error_pct = $&worst"

let vref_v = v(vref)
let vref2_v = v(vref2)
let vg1_v = v(vg1)
let vg2_v = v(vg2)
echo "vref_v = $&vref_v"
echo "vref2_v = $&vref2_v"
echo "vg1_v = $&vg1_v"
echo "vg2_v = $&vg2_v"
.endc
.end
