# Transistor run that did not start in lock

## 1. What failed

The ten transistor cycles of the first loop were meant to start in lock, but the largest time
difference at the quantizer's inputs was 304, 137 and 496 ps at tt, ss and ff (CI run of the first
loop), against the 25 ps that a locked loop holds. At tt the core ran at 4.084 GHz where the fit
promised 4.075 GHz, and the divider edge led the reference by about one ring period from the first
compared edge on.

## 2. Causes

Two causes were measured.

The first is the fit. It came from the oscillator deck, whose clock phases carry lumped
capacitors and no wire loads, while the core's clock buffers drive the real divider and retimer
with their wire loads. At the same code (band 5, fine code 272), the same step and the same window
at tt, the oscillator deck ran at 4.0546 GHz and the whole core at 4.0784 GHz, 0.58 % apart
(both transistors, 2 ps largest step, 5 to 20 ns). A fit from the oscillator deck therefore misses
the core by 24 MHz, six times the 3.9 MHz that the track gear follows.

The second is the placing of the reference. The bench started the reference one reference
period after the first interpolator edge after the release, on the assumption that the next
interpolator edge comes exactly 4 ns later. In the first loop's ten-cycle run at tt (1 ps largest
step) it came 3.752 ns later, one ring period (245 ps) early, because the first division cycle
after a release is not a steady one. With the present logic the same interval was 3.928 ns at tt
(4 ps largest step).

## 3. Fix

Every tuning fit that feeds the model or the transistor run is measured on the whole core netlist
with every block present, at the largest step of the run it serves (benches/tuning.py).

The transistor run starts from the model's settled state, loaded through the registers before
TRACK. The register writes run at 4 GHz and the handover between the divider's two releases at
1 GHz. The bench's Verilog holds the reference after the divider's last release and places its
next edge a set offset after the first interpolator edge, measured in the run itself. The model's
reference is placed by the same rule, with no edge between the last release and the placed one. The offset
is aimed on the model, which runs the same logic and script: the model is run from the same state,
and the offset is corrected until its first compared difference equals its settled one. For the
same state and offset the model gave -72.6 ps at the first compared edge and the transistors
-72.5 ps (tt, nominal block figures in the model, 4 ps largest step on transistors).

At ss the loop bench's transistor run (4 ps) started this way counted every division right,
decided every sign right, and kept the quantizer's input difference within 14.4 ps over its ten
cycles, with -7.0 ps at the first compared edge. It still drifted out slowly: its phase error grew
by about 0.6 steps of T/64 a cycle, a 2.3 MHz (0.06 %) offset between the model's settled fine code
and the transistor ring. The local fit had taken its first code 1.5 ns after the ring started,
when the buffers' self-bias leaves the ring about 0.1 % slow, so the precise fits now start at
6 ns.

In the loop bench at tt and ss with the placing above, the ten transistor cycles had no
count or sign error and kept the quantizer's input difference within 9.2 ps (tt) and 9.3 ps (ss),
with -2.3 and -4.4 ps at the first compared edge (4 ps largest step). The transistor ring still
ran about 0.01 % (tt) and 0.02 % (ss) off the model's settled fine code, which the note on the
transistor loop's slower step describes.
