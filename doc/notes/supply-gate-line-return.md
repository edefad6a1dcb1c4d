# Supply: the legs' gate line returned to another pin than the legs

## 1. What failed

The bias cell's filter capacitor (120 pF) holds the gate line pbias to vdd_bias, while the band
legs sit on vdd_ring and the fine DAC's cells on vdd_dac. Every bench drove all supply pins from
one ideal source, so neither the ring's sensitivity to a voltage between these pins nor the
pushing of the common supply had been measured. An integrator who routed the pins apart could
have lost the jitter row.

## 2. Cause

pbias is the gate of a mirror whose diode (the output branch, on vdd_bias) and copies (legs and
DAC cells, on vdd_ring and vdd_dac) sit on different pins. A voltage between the pins adds
directly to the copies' source-gate voltage, below the filter's 25 kHz corner through the diode
and above it through the capacitor.

Moving vdd_bias alone by ±1 mV moved the ring by -26.1 MHz/mV at tt (band 5, fine code 0,
3.92 GHz), -19.2 MHz/mV at ss and -34.6 MHz/mV at ff (osc bench, figures in the datasheet, section
3.1, transistors).

## 3. Fix

Returning the capacitor to vdd_ring was not taken. It would remove only the part above the
filter's corner, and only for the legs, since the DAC cells take their gate drive from the same
line on another pin, and the diode would still set the part below the corner. The datasheet now
states that vdd_bias, vdd_ring and vdd_dac are one net at the IP's boundary, joined by the
integrator, and the netlist is unchanged.

The osc bench now measures the pushing at the code of its tuning table nearest 4 GHz: every supply
pin of the oscillator moved 10 mV each way with every node solved again, the same with pbias held
where a fast step leaves it, and vdd_bias alone. model/noise_budget.py turns the pushing and the
jitter budget's margin into the white supply noise that the jitter row allows.

## 4. Result

The common supply pushes the ring by +7.18, +4.83 and +6.92 MHz/mV at tt, ss and ff, with every
node solved again. With pbias held as a fast step leaves it, the pushing falls to +0.99, +1.47 and
+0.82 MHz/mV, because most of the static figure is the bias reference's own supply sensitivity,
which the filter removes above its corner. With the largest static figure and the 4.48 ps that
the budget's largest sum (2.22 ps at ff) leaves of the specification's 5 ps, white noise on the
joined supply must stay below 18.1 nV/√Hz from 10 kHz to 100 MHz. The runs are those of the
datasheet's section 3.1.

The six runs cost 1.8, 2.0 and 2.2 minutes of CPU at tt, ss and ff (osc_pushing_cpu_minutes), on
a machine shared with other benches.
