# Hogback Quad Clock: datasheet

## 1. Description

Hogback Quad Clock makes 2.8 to 4.8 GHz in four quadrature phases from a 250 MHz reference for the
write clock and strobes of an LPDDR5X-class PHY. A four-stage current-starved ring is tuned by 16
bands and a 10-bit fine DAC. The loop's phase detector is a first-order 1-bit delta-sigma
frequency-to-digital converter whose fractional divider is a phase interpolator after a
multi-modulus divider. The logic calibrates the loop by itself after reset: it waits for the bias,
searches the band and the fine code with a frequency counter, acquires through three gears, trims
the loop gain from the measured oscillator gain and then tracks. Standby keeps the codes and wakes
within a microsecond. The four outputs run from the first lock until standby or sleep. This
revision is simulated as schematics with estimated wire loads on the ASAP7 predictive models, and
nothing of it is drawn.

## 2. Operating conditions

The conditions below are the corners of every bench.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | nominal |
| ss | slow | 0.665 V | 125 °C | +20 % |
| ff | fast | 0.735 V | -40 °C | -20 % |

Mismatch is a threshold offset of 15 mV for a one-fin device, scaled by one over the square root
of the fin count, drawn with fixed seeds 1 to 20.

## 3. Analog core pins

The analog core (cells/core.sp, subcircuit quadclock_core) has the pins listed below. Every digital
input enters its block through an inverter of its own.

| pin | direction | function |
|---|---|---|
| vdd_bias, vdd_ring, vdd_dac, vdd_cbuf, vdd_obuf, vdd_div, vdd_ret, vdd_int, vdd_qnt | supply | one supply per block, 0.7 V, with vdd_bias, vdd_ring and vdd_dac joined (section 3.1) |
| vss | supply | ground |
| en_bias | in | bias enable; the gate filter's start-up switch is timed inside the cell |
| en | in | ring enable; low holds the ring stopped with its rail at ground and switches every fine DAC cell off |
| sleep | in | buffer hold, driven by the logic's buffer_hold in sleep; high holds every clock and output buffer static with its output low and no through current |
| band0..band3 | in | band code, 0 to 15 |
| t0..t14, b0..b5 | in | fine code: 15 thermometer cells of 64 units and binary cells of 1 to 32 units |
| rst | in | synchronous reset of the divider and retimer |
| m0..m4 | in | divider modulus, 8 to 31 |
| q0, q1, w0..w3 | in | interpolator quadrant and weight, latched at X5 |
| ref_in | in | 250 MHz reference, squared by the receiver before the quantizer |
| oe | in | output gate, driven by the logic's oe (out_en retimed on CK_DIV) and not brought out of the chip; low gates out0..out270 low, each through a latch in its output buffer that is open only while the buffer's first stage is low, so the outputs stop and start on whole pulses |
| out0, out90, out180, out270 | out | the four phases, each for 20 fF |
| ck_div | out | CK_DIV, the retimer's X0 through its own driver, for the logic's clock root |
| x0 | out | the retimer's X0 as the interpolator takes it, for benches |
| d | out | quantizer decision, retimed on the falling reference edge, for 5 fF |
| clk_ref | out | CK_REF, the reference buffered for the logic's clock root |
| divout, c0 | out | divider output and buffered 0° phase, for benches |

The benches load the logic's two clock roots, ck_div and clk_ref, with 4.7 fF each. Until the
logic's flow reports its clock-root input, that figure is the input of the kit's largest clock
buffer (BUFx24_ASAP7_75t_R, 2.35 fF in its typical Liberty) doubled to cover the wire. The CK_DIV
driver (two fins, then eight and ten) keeps that load off X0, whose edge sets the interpolator's
first quadrant. x1 to x4 each drive a copy of that driver with its 4.7 fF, so the interpolator's
five edges see one load. The four retimer clocks c0, c90, c180 and c270 carry equal loads: c0
drives the divider's clock pin, the others a dummy of it (cells/divider.sp, divider_clock_load).

### 3.1 Supply

The pins vdd_bias, vdd_ring and vdd_dac are one net at the IP's boundary and must be joined there
by the integrator. They are separate inside the core only so that the benches can measure the
power of each block. The bias cell's output diode on vdd_bias sets the gate line pbias, whose
filter capacitor returns to vdd_bias, and the band legs on vdd_ring and the fine DAC's cells on
vdd_dac copy its current. A voltage between vdd_bias and either other pin therefore adds directly
to the gate drive of the legs or the cells, through the diode below the filter's 25 kHz corner and
through the capacitor above it. The capacitor stays on vdd_bias. Returning it to vdd_ring would
remove only the part above the corner, and for the legs alone, because the legs and the DAC cells
take their gate drive from the same line and one return cannot serve two pins.

The pushing is measured by the modes bench at the code of its tuning table nearest 4 GHz. Every
supply pin of the oscillator is moved 10 mV below and above the corner's supply (vdd_bias alone by 1
mV), while the enables and code inputs stay at the corner's supply, and each run is measured over
four whole ring periods. The table below gives the figures at each corner (modes bench in the CI run
on commit b54b020, transistors).

| figure | tt | ss | ff |
|---|---|---|---|
| code, band and fine | 5, 0 | 7, 1023 | 3, 0 |
| frequency at the code, GHz | 3.923 | 4.027 | 3.967 |
| common supply, every node solved at the new supply (pushing_mhz_per_mv), MHz/mV | +7.17 | +4.82 | +6.92 |
| common supply, gate line held as a fast step leaves it (pushing_held_gate_mhz_per_mv), MHz/mV | +0.99 | +1.47 | +0.82 |
| vdd_bias alone (pushing_bias_pin_mhz_per_mv), MHz/mV | -25.3 | -19.2 | -34.6 |

Most of the static pushing is the bias reference's own supply sensitivity. Its current rises with
the supply, and at tt the legs' gate drive rises by 1.9 mV for a 10 mV step (osc bench at tt on
commit e1436fd, transistors). The filter removes that part above its corner, so above the loop
bandwidth the ring sees the held figure. A drop between vdd_bias and vdd_ring moves the ring by 19
to 35 MHz per mV, which is why the pins must be one net. The drop along the core's own supply grid
is not modelled, since nothing is drawn, and no pin other than vdd_bias has been moved alone.

The jitter budget takes the supply as ideal, and no supply noise enters its sum. White noise of
density S (V/√Hz) on the joined supply moves the ring's frequency by K S, where K is the pushing,
which makes a phase noise of (K S)²/f² in rad²/Hz. Counted whole from the loop bandwidth f1 = 3 MHz
to f2 = 100 MHz and nothing below, its jitter at f0 = 4 GHz is

    σ² = (K S)² (1/f1 − 1/f2) / (2π f0)²

The trimmed loop's own transfer from the oscillator (3.0 MHz and 0.70 dB of peaking at ratio 16)
passes 2.32 times that power, because it lets through part of the noise below its bandwidth and
peaks near it, and the allowance takes the loop's figure. The largest sum of the budget is 2.21 ps
at ff (the README's results, model bench in the CI run on commit b54b020), which leaves √(5² −
2.21²) = 4.48 ps of the specification's 5 ps. With the largest static pushing, 7.17 MHz/mV at tt,
white supply noise on the joined pins must stay below 18.2 nV/√Hz from 10 kHz to 100 MHz (`python3
model/noise_budget.py supply 7.17 2.21`, model). With the held figure, which is what the ring sees
above the filter's corner, the same margin would allow about five times that density.

## 4. Logic

The loop logic is synthesisable SystemVerilog in rtl/, with quadclock_logic as its top. It runs in
two clock domains. CK_REF, the reference buffered by the receiver and the quantizer, clocks the register bus, the
sequencer and the frequency counter's sampling side. CK_DIV, the buffered X0 of the retimer, clocks
the phase accumulator, the loop filter, the DAC codes, the gears and the output gate oe. CK_DIV stops while the divider
is held in reset and runs at a sixteenth of the ring during the searches. Everything is set through
the register bus, and no parameter is left on the top.

### 4.1 Ports

The ports of quadclock_logic are listed below.

| port | direction | width | clock | function |
|---|---|---|---|---|
| ck_ref | in | 1 | | reference clock from the quantizer (clk_ref) |
| ck_div | in | 1 | | CK_DIV, the buffered X0 |
| rst | in | 1 | async | chip reset, active high, released in each domain by its own synchroniser |
| d | in | 1 | ck_div | quantizer decision, retimed on the falling REF edge, taken with no synchroniser |
| bus_addr | in | 5 | ck_ref | register address |
| bus_wdata | in | 16 | ck_ref | write data |
| bus_write | in | 1 | ck_ref | write strobe, one cycle |
| bus_rdata | out | 16 | ck_ref | read data of the address of the previous cycle |
| modulus | out | 5 | ck_div | divider modulus m4..m0 |
| code | out | 6 | ck_div | interpolator code {q1, q0, w3, w2, w1, w0} |
| therm | out | 15 | ck_div | fine DAC thermometer cells t14..t0, from flops |
| binary | out | 6 | ck_div | fine DAC binary cells b5..b0, from flops |
| band | out | 4 | ck_ref | band switch band3..band0 |
| bias_en | out | 1 | ck_ref | bias enable (core pin en_bias) |
| ring_en | out | 1 | ck_ref | ring enable (core pin en) |
| div_rst | out | 1 | ck_ref | divider and retimer reset (core pin rst), released on a REF edge |
| out_en | out | 1 | ck_ref | output gate request, also STATUS[8]; section 4.6 gives when it is high |
| oe | out | 1 | ck_div | output gate (core pin oe), out_en through a two-flop synchroniser on CK_DIV, low while div_rst is high |
| lock | out | 1 | ck_ref | lock flag, also STATUS[0] |

Lock rises one synchroniser after the CK_DIV domain declares it and falls at once when that
domain loses it, so the flag clears even with the reference stopped.

### 4.2 Modules

The modules are listed below, one a file.

| module | clock | function |
|---|---|---|
| quadclock_logic | both | top, wiring of the two domains, synchronisers of the output gate |
| registers | CK_REF | register bus, settings, commands and read-back |
| sequencer | CK_REF | start-up, band and fine search, acquisition, gain trim, track, standby, wake, sleep |
| decision_average | CK_REF | weighted sum of D between rising edges of D, for the trim and the wake |
| arithmetic | CK_REF | serial multiply, divide and scale, two bits a cycle |
| ref_link | CK_REF | command record and its handshake, read-back copies, synchronisers of D and lock |
| freq_counter | both | divider pulses over 128 REF cycles, Gray-coded counter on CK_DIV |
| loop_control | CK_DIV | command capture, open, armed and running modes, wake search, read-back shadow |
| fdc | CK_DIV | phase accumulator in steps of T/64, MASH 1-1 with LSB dither, ±K_FB from D, modulus and code |
| loop_filter | CK_DIV | phase error, proportional-integral filter (K_P 148/256, K_I 2^-8 at 0.4 MHz/LSB), NORM, hold, preset and correction |
| dco_control | CK_DIV | fine code offset, first-order dither of the six fraction bits, thermometer decoder |
| gear_control | CK_DIV | gear from the FDC's state, lock and its loss |
| synchroniser, reset_synchroniser | any | two-flop synchroniser, and reset with synchronous release |

The co-simulation wrapper rtl/quadclock_cosim.v holds the logic and the bus host
(model/blocks/host.v) in one library, with the input vector {ck_ref, ck_div, rst, d} and the
output vectors out_vec {modulus, code, therm, binary} and control_vec {band, bias_en, ring_en,
oe, buffer_hold, div_rst, lock}. The library is built with `ngspice vlnggen -- --timing rtl/quadclock_cosim.v
model/blocks/host.v rtl/*.sv`. d_cosim takes a single output list, so a deck lists both vectors in
the order of the generated header. The host reads host_script.txt from the run folder, with one
command a line (`<ref_cycle> W <addr> <data>` or `<ref_cycle> R <addr>`, hexadecimal address and
data, `#` for a comment), where cycle 0 is the first REF cycle in which the logic takes a write.
It prints `host <time_fs> read <addr> <data>` for each read and `host <time_fs> status <hex>` each
time STATUS changes, and stops on a line it cannot read with `host: bad script line`.

### 4.3 Clock-domain crossings

The two clocks are asynchronous, and every path between them is one of the crossings below, so
they can be constrained as asynchronous clock groups.

| crossing | direction | method |
|---|---|---|
| command record (ratio, presets, settings) | CK_REF to CK_DIV | held still from a request toggle until its acknowledge returns, captured on the edge after the toggle's two-flop synchroniser |
| read-back shadow | CK_DIV to CK_REF | the same handshake in the other direction, refreshed about every six REF cycles while CK_DIV runs |
| frequency count | CK_DIV to CK_REF | 10-bit Gray counter, two-flop synchroniser |
| D and lock | CK_DIV to CK_REF | two-flop synchronisers; D changes on the falling REF edge, so each value is seen exactly once |
| div_rst | CK_REF to CK_DIV | clears the running flag and oe asynchronously; its release comes a whole division cycle before the next CK_DIV edge |
| out_en | CK_REF to CK_DIV | two-flop synchroniser whose last flop is oe, cleared by div_rst and by the CK_DIV reset |
| oe | CK_DIV to CK_REF | two-flop synchroniser, which the sequencer waits on before it holds the divider or stops the ring |

The first CK_DIV edge after a divider release carries a decision taken while the divider was
stopped, so the CK_DIV domain only waits on it and runs the loop from the second edge. During the
searches CK_DIV runs at a sixteenth of the ring, up to about 540 MHz on the top band at ff. Only
the frequency counter, the command capture and the DAC code flops then change, while the
accumulator, filter and gear registers hold their values. A ratio
written through the bus reaches the accumulator as one record, so the integer and the fraction
change together at a division-cycle boundary.

### 4.4 Register map

The registers are 16 bits wide and sit in the CK_REF domain. Fields not listed read as zero, and
unmapped addresses read as zero.

| address | name | bits | reset | access | function |
|---|---|---|---|---|---|
| 0x00 | CMD | 0 | 0 | W1S | START: cold start from bias to track |
| | | 1 | 0 | W1S | STANDBY, taken in state TRACK |
| | | 2 | 0 | W1S | WAKE, taken in states STANDBY and SLEEP |
| | | 3 | 0 | W1S | SLEEP |
| | | 4 | 0 | W1S | TRACK: close the loop at once from the *_SET registers |
| 0x01 | N_INT | 4:0 | 16 | RW | integer part of the ratio |
| 0x02 | N_FRAC_LO | 15:0 | 0 | RW | fraction bits 15:0 of 20 |
| 0x03 | N_FRAC_HI | 3:0 | 0 | RW | fraction bits 19:16; the write applies N_INT and the whole fraction |
| 0x04 | SEARCH | 9:0 | 171 | RW | fine code during the band search |
| 0x05 | OVERRIDE | 0 | 0 | RW | band from BAND_SET |
| | | 1 | 0 | RW | fine code from FINE_SET |
| | | 2 | 0 | RW | gear frozen at GEAR_SET |
| | | 3 | 0 | RW | gain from NORM_SET |
| | | 4 | 0 | RW | filter held |
| 0x06 | BAND_SET | 3:0 | 8 | RW | band for override and TRACK |
| 0x07 | FINE_SET | 15:0 | 0x8000 | RW | fine code, 10 integer and 6 fraction bits, for override and TRACK |
| 0x08 | GEAR_SET | 1:0 | 3 | RW | gear for override and TRACK (K_FB = 2^gear steps of T/64) |
| 0x09 | NORM_SET | 11:0 | 256 | RW | gain normaliser in Q4.8 for override and TRACK |
| 0x0A | PHASE_SET | 5:0 | 0 | RW | interpolator code loaded by TRACK |
| 0x0B | ERROR_SET | 15:0 | 0 | RW | signed phase error loaded by TRACK, steps of T/64 |
| 0x0C | WINDOW | 7:0 | 8 | RW | lock window of the phase error, steps of T/64 |
| 0x10 | STATUS | 0 | 0 | R | lock |
| | | 4:1 | 0 | R | sequencer state, encoded in section 4.5 |
| | | 5 | 0 | R | band error: no band reaches the target |
| | | 6 | 0 | R | gain error: K_DCO outside the trim range |
| | | 7 | 0 | R | a modulus left 8 to 31 since the loop was last armed |
| | | 8 | 0 | R | out_en: the four outputs are running |
| 0x11 | BAND | 3:0 | 8 | R | band in use |
| 0x12 | FINE | 9:0 | 512 | R | fine code in use, integer part, with the proportional term and any trim offset |
| 0x13 | KDCO | 15:0 | 0 | R | K_DCO from the last gain trim, kHz per LSB |
| 0x14 | NORM | 11:0 | 256 | R | gain normaliser in use |
| 0x15 | COUNT | 15:0 | 0 | R | last frequency count, divider pulses at modulus 16 over 128 REF cycles |
| 0x16 | GEAR | 1:0 | 3 | R | gear in use |
| 0x17 | PHASE | 5:0 | 0 | R | interpolator code |
| 0x18 | ERROR | 15:0 | 0 | R | signed phase error, steps of T/64 |
| 0x19 | FINE_FULL | 15:0 | 0x8000 | R | integrator, 10 integer and 6 fraction bits, as FINE_SET |

CMD bits take effect on the cycle after the write and read as zero. BAND, FINE_FULL, GEAR, NORM,
PHASE and ERROR written back to the *_SET registers before CMD.TRACK restart the loop from the
same state, with the MASH, its dither and the DAC dither restarted, so two runs started this way
from the same values and ratio run the same logic sequence. The overrides act in every state.
At the target the frequency count is 8 N, so a count of 130 means about 4.06 GHz.

### 4.5 Sequencer states

The sequencer reports its state in STATUS[4:1] with the codes below.

| code | state | what happens |
|---|---|---|
| 0 | IDLE | after reset: bias, ring and divider off, divider in reset |
| 1 | BIAS | bias enabled, waiting for it to settle |
| 2 | BAND | ring and divider running at modulus 16, binary search over the bands at the SEARCH code |
| 3 | FINE | binary search over the four thermometer bits and the top two binary bits |
| 4 | ACQUIRE | loop armed, divider reset and released on a REF edge, loop running from the widest gear |
| 5 | TRIM | filter held, gear frozen, fine code stepped by +4 and -4 LSB, K_DCO and NORM computed |
| 6 | TRACK | loop closed, lock flag shown, writes followed, outputs running from the first lock |
| 7 | STANDBY | outputs gated, divider stopped, ring, bias and DAC running at the kept codes |
| 8 | WAKE | divider released, phase search, averaging of D, integrator preset |
| 9 | SLEEP | outputs gated, ring and divider stopped, bias kept |
| 10 | HALT | a calibration could not succeed: outputs gated, loop open at modulus 16 at the nearest band, error flag set |
| 11 | LOAD | TRACK command: the loop is armed from the *_SET registers and the divider released |

Each step of the band and fine searches sends the search code to the CK_DIV domain, waits 10 REF
cycles and counts for 128. A band is kept when its count is at most 8 N, and so is a fine bit. A
band error is set when the fine search ends at code 0 or 1008 and the last count misses the target
by more than two counts, when the loop does not lock within 2048 REF cycles of its release, or when
CK_DIV does not answer a command within 64 REF cycles.

The gain trim starts in gear 0 with the filter held at the code the loop acquired. It measures the
weighted sum of D, each decision counting K_FB of the gear in use, from one rising edge of D to
the first rising edge after 512 REF cycles (256 in a wider gear), first at +4 and then at -4 LSB.
Both ends of such a window lie within K_FB plus the drift of the balance point, so each slope is
good to about 30 kHz. When D shows no rising edge for 64 cycles, the step has left the gear's range
and the trim starts again one gear wider, up to gear 2. K_DCO in kHz/LSB is the difference of the
two slopes times 15625/2^17, and NORM is 858993 divided by that difference, which is 256 times
0.4 MHz over K_DCO. A K_DCO outside 0.19 to 1.40 MHz/LSB sets the gain error, so the trim range of
0.2 to 1.3 MHz/LSB passes with the trim's own 3 % error.

### 4.6 Modes and timing

The timing budgets of the modes are listed below, in REF cycles of 4 ns. Counts that follow the
loop's own settling are given as typical values and limits.

| mode | sequence | budget |
|---|---|---|
| cold start (START) | bias 250, band search 4 steps of about 140, fine search 6 steps of about 146, arm and release about 12, acquisition until lock (limit 2048), trim about 1100 in gear 0, lock flag 64 in-window cycles | about 13 µs, against 20 µs |
| track | writes followed with a code step fed forward, lock kept | |
| write while locked (N_FRAC_HI) | the code step dR NORM 2500/2^30 LSB is computed and sent with the ratio about 25 cycles after the write; the gear is raised to cover the step | applied within about 0.1 µs |
| write beyond the fine range | a predicted code outside 8 to 1015 clears lock and reruns the band search, fine search, acquisition and trim | about 12 µs |
| standby (STANDBY) | outputs gated, loop armed for the wake, divider held in reset, codes kept | about 10 cycles |
| wake from standby (WAKE) | release, six search decisions of 32 down to 1 steps on top of the widest gear's feedback, average of D in gear 3 over at least 64 cycles, integrator preset by -S NORM 2500/(1024 M) in steps of 2^-6 LSB, loop closed in the 2^-4 gear, lock flag after 64 in-window cycles | about 200 cycles (0.8 µs), against 1 µs |
| sleep (SLEEP) | outputs gated, loop opened, divider stopped, ring stopped at least 8 cycles after the outputs, bias kept | about 10 cycles |
| wake from sleep (WAKE) | ring started, fine search in the kept band, acquisition, no trim | about 1200 cycles (4.5 µs) |
| TRACK command | bias and ring enabled, divider released, loop armed from the *_SET registers, divider reset for 2 cycles and released | state 6 about 11 cycles after the write |

Gears are chosen by the FDC's state in every mode. The loop widens one gear when D holds one value
for 8 cycles and narrows one gear after 32 cycles with |ΣD| of 8 or less. Lock is declared after
64 consecutive cycles with the phase error inside WINDOW, and cleared when D holds one sign for 32
cycles in the widest gear, when the phase error stays outside WINDOW for 64 cycles, or when the
fine code stays at either end for 64 cycles. A loss on a fine code at either end reruns the
calibration from the band search when no override is set. A write's code step is fed forward
because otherwise its phase error leaves the window for longer than 64 cycles at steps above about
1.5 MHz, and lock would clear on a legal write.

The four outputs run while out_en is high, from the first lock in TRACK until the STANDBY or SLEEP
command, so the PHY gets no clock during the searches, the trim or a wake. Its transitions are
listed below, each on a CK_REF edge.

| event | out_en |
|---|---|
| reset | low |
| lock flag in state TRACK, with ring_en high for at least 16 cycles | rises on the next edge |
| writes, 50 MHz steps and loss of lock | kept |
| a rerun calibration from TRACK | kept through the searches, falls as the loop is armed, rises as the divider is released |
| START or TRACK command | falls with the command |
| STANDBY or SLEEP command | falls with the command |
| a calibration that halts (HALT) | falls |

The 16 cycles (64 ns) let the output buffers' AC-coupled bias settle after ring_en rises, which
takes about 50 ns. On SLEEP, ring_en falls 9 cycles after out_en, or after the command link if that
is later. The link alone can finish in 6 cycles, and each output buffer's latch needs the running ring to
gate its output on a whole pulse.

The core's oe pin is driven by oe, which follows out_en on the second CK_DIV rising edge after it
changes (the third when the first flop is metastable). It therefore changes only just after a
CK_DIV edge, at a fixed phase of the ring's edges. A held divider stops CK_DIV and clears oe at
once, so the sequencer raises div_rst only with the gate shut: out_en low for at least 6 cycles and
oe seen low through the synchroniser back. State SLEEP lowers ring_en under the same condition, which
the held divider then meets, and buffer_hold rises only after ring_en has fallen. A rerun
calibration therefore lowers out_en as it arms the loop and raises it again on the edge that
releases the divider. In the logic bench on commit 8066641 (logic alone) oe stayed low for at most
9.8 REF cycles at such an arming, and on SLEEP oe fell 2.0 cycles after out_en and 7.0 cycles
before ring_en. The unit bench tests/rtl/tb_output_gate.sv checks the same rules with an ideal
CK_DIV through sleep, standby, sleep from standby, halt, the START and TRACK commands and a
SLEEP command two cycles after the gate opens. Against a copy of the same logic with the wait
removed (uncommitted, same bench on commit 0fa4cdc), the wait made no difference to the sleep entry
and added one REF cycle to the arming for STANDBY and for the TRACK command and two to a rerun
calibration's arming. tests/rtl/tb_track.sv still reaches state 6 in 11 cycles after a TRACK write.

The core's supply current in sleep and in standby is listed below, summed over every supply pin at
the corner's supply and temperature with the ring at the code of 4.8 GHz (modes bench in the CI run
on commit b54b020, transistors). In sleep the ring, the fine DAC's cells and the buffers are
stopped, and the bias cell keeps running so that a wake needs no bias start-up; it draws most of the
sleep current. In standby the ring, the DAC and the clock buffers run at the kept code while the
divider is held in reset and the outputs are gated.

| mode | tt | ss | ff |
|---|---|---|---|
| sleep | 594 µA | 506 µA | 803 µA |
| standby | 5.50 mA | 5.58 mA | 5.87 mA |

### 4.7 Logic bench

The logic bench (`python3 benches/logic.py`) builds tests/logic with Verilator and closes the
loops around a behavioural core in SystemVerilog. The core's ring runs in the phase domain from the
tuning table of its corner (tests/cases/tuning_<corner>.txt, written by benches/tuning_tables.py
from the osc bench's figures), with a 30 MHz rail pole, a bias that settles with a 150 ns time
constant, K_DCO scaling and drift. Its divider reads the modulus two periods after its edge and
gives a pulse of half its cycle, the interpolator places its edge code/64 of a period after X0
with the code latched at X5, and the quantizer samples that edge at the REF edge and retimes D on
the falling one. Each case writes SEARCH as 1023 (S - B)/(2 S), with S the fine span and B the
band step averaged over bands 4 to 11 of its table, which centres a target between the ends of
the fine range. The bench then runs the Icarus reset test (tests/rtl/tb_reset.sv). It prints
failures, cases, reset_unknowns and logic_run_minutes. Its cases are listed below.

| case | checks |
|---|---|
| startup_lock | lock within 20 µs of START, STATUS, frequency within 100 ppm, lock held, KDCO within 3 %, outputs gated until the first lock and running in TRACK with STATUS[8] |
| band_search_tt, _ss, _ff | targets from 2.8 to 4.8 GHz in 80 MHz steps, each with no band error, a band that brackets the target at its search point within a count, at least 20 MHz to either end of the fine range, and a fine code within a count and 8 LSB |
| gain_trim | K_DCO of 0.2, 0.4, 0.8 and 1.3 MHz/LSB read within 3 %, NORM within 3 % |
| lock_loss_reference | lock falls within 0.6 µs of stopping the reference, relocks when it returns, outputs kept running but for the arming (oe low for at most 16 REF cycles) |
| lock_loss_rail | a drift of 2 MHz/µs saturates the fine code and leaves 10 MHz, lock falls within 1 µs, and the calibration relocks in another band with the outputs kept running but for the arming |
| registers | read-back against the ports and the core, writes and read-back of the settings, band override |
| writes_3_to_40_mhz | writes of 3, 10, 20 and 40 MHz both ways with no loss of lock, frequency after each, outputs kept running |
| steps_50_mhz | relock in the same band after 50 MHz both ways, frequency, outputs kept running |
| band_change_writes | relock in another band from 3.0 to 4.75 GHz and back, frequency, outputs kept running but for the arming |
| standby_wake | codes kept and outputs gated in standby, relock within 1 µs of WAKE, outputs running from the lock after it |
| standby_wake_drift | drifts of ±12 and ±24 MHz in standby, relock within 1 µs, outputs as in standby_wake |
| sleep | outputs gated at least 8 REF cycles before the ring stops, oe low before ring_en falls and buffer_hold rises, wake through the fine search to lock in the same band, outputs running from that lock |
| band_error | targets above the top and below the bottom end in HALT with the band error, no lock, outputs never running and the loop open at band 15 or 0 |
| gain_error | K_DCO of 0.1 and 2.0 MHz/LSB end in HALT with the gain error, no lock and outputs never running |
| track_handover | state read from one run and written back before TRACK: lock, band and NORM kept, frequency, outputs running from the lock and at least 16 REF cycles after ring_en |

## 5. Performance

The figures are given in the README's results table, each with the run that made it.

### 5.1 Loop

The loop's gains and delays are listed below. K_P and K_I are in DAC LSB per interpolator step of
phase error at NORM 256, and the trim sets NORM so that the loop gain is the same at every K_DCO.

| quantity | value |
|---|---|
| K_P | 148/256 (0.578) |
| K_I | 2^-8 |
| NORM | 256 times 0.4 MHz/LSB over the trimmed K_DCO |
| FDC latency | D moves the divider edge compared two REF edges later |
| delay from D to the fine code | 2 CK_DIV cycles, counting the edge that takes D (3 tolerated) |

The loop equations (model/loop_equations.py, Section III-A of the FDC paper) give the bandwidth
and peaking below over K_PQ 30/T to 50/T, K_DCO 0.2 to 1.3 MHz/LSB and ratios 11.2 to 19.2, with
the rail pole of 15 GHz or more that the model bench measures. At K_PQ 45/T, as the model measures
it, the loop is at 3.0 MHz with 0.70 dB of peaking, and at 60/T the peaking reaches 1.7 dB.

| delay | bandwidth | largest peaking |
|---|---|---|
| 2 cycles | 2.97 to 3.19 MHz | 0.72 dB |
| 3 cycles | 3.22 to 3.49 MHz | 0.75 dB |
| 5 cycles | 3.93 to 4.34 MHz | 0.82 dB |

A delay of five cycles would take the loop past the specification's 3.9 MHz, so tests/rtl/tb_track.sv
measures the delay and tests/test_loop_equations.py holds the equations to it.
