# Ring: frequency drift with temperature at a fixed code

At tt and 0.7 V, band 8 with fine code 0 runs at 5.087 GHz at -40 °C and 4.696 GHz at 125 °C
(transistors, benches/ring_tune.sp), a fall of 391 MHz or about 1.2 band steps. A band search can
leave the target only a quarter of a band step inside the fine range, so a die that warms while
locked runs out of fine code.

Cause: the V_GS/R reference current is nearly flat with temperature, while the ring slows when hot
at constant current.

Fix, not yet made: give the reference a positive temperature coefficient of about 8 % over the
range (N1 above its zero-TC point, or a PTAT part), widen the fine range to cover what remains, and
add a bench that locks at each temperature extreme and ramps to the other in the same band.
