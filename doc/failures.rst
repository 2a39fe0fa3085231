Design failures
===============

Each note gives a failure met while the first cut was brought up at typical, its cause and the fix. Figures are
schematic simulations at tt, 1.20 V, 27 C unless a note says otherwise.

Bias three times too strong
---------------------------

The beta multiplier gave about 14 uA a branch against 5 uA. Its four-to-one pair sat in strong inversion, where
the current falls with the square of the resistor and not in proportion to it, so the weak-inversion formula
undersized the resistor. The rppd grew from 36 to 75 squares, which gives about 5.3 uA a branch.

PG could not reach MPA's full drive
-----------------------------------

With eight bias units of pull-up on PG and a 4 um pull-down, the super source follower held PG above 0.6 V, and
a 400 um MPA gave only 14 mA at code 0. VOUT collapsed at 20 mA. PG's floor is the Vgs that the pull-down needs
to sink the pull-up current, so the pull-up went down to four units and the pull-down up to 40 um. MPA grew to
1000 um, which carries 20 mA with PG at 0.56 V and VOUT at 0.43 V.

Replica drain not held at VOUT
------------------------------

The first sensor passed the replica current through an NMOS cascode. At 0.5 mA its gate had to sit below the
floor of the pair's output, so the replica drain stayed 80 mV under VOUT and the reading was 10 % high. Its loop
also had two high-impedance nodes and only 3 degrees of phase margin. The cascode became a PMOS follower with
its source on the replica drain, driven through an NMOS level shift, so the replica drain is a low-impedance
node and the pair's output stays near 0.8 V. The sensor now reads within 1 % at 0.5 and 2.7 mA, and its loop
has 90 degrees.

FVF loop with 8 degrees of phase margin
---------------------------------------

With the sink and M1 as the only load on X, the gain into X put the FVF crossover at 60 MHz with MPA at 2.7 mA,
above the poles at X and PG. An rppd of 18 kohm from X to VSS lowers that gain. The FVF loop now has 70 degrees
at 0.5 mA (15 MHz) and 53 degrees at 20 mA with the array parked (44 MHz).

Sink out of saturation at VIN 1.08 V
------------------------------------

PG follows VIN, and the buffer's shift from X to PG is nearly fixed, so X moves with VIN. At 1.08 V X fell below
the sink's saturation limit (-66 mV of margin). A wider M1 lowers its saturation voltage and a wider follower
lowers the shift, which brings both limits inside 50 mV at typical. The shift still does not grow with VIN, so
this is open at the corners.

Controller output wider than 32 bits
------------------------------------

With one 34-bit output vector, ngspice stopped after its initial transient solution, even for a module that
only passed its inputs through. ngspice's Icarus link keeps each Verilog port in one 32-bit word. A 32-bit
output works, 33 bits hang and 34 bits give wrong values. The co-simulation wrapper now has two output ports,
25 bits of array drive and threshold select and 9 bits of code. The link fills the ports in order, most
significant bit first, so the instance lines of the benches did not change.

Bench faults
------------

A floating threshold select in the first DC decks left both transmission gates of the threshold multiplexer
half on. They shorted the divider between its threshold taps and moved the feedback tap by 1.8 %, which showed
as a 12 mV VOUT error. The DC decks now hold the select.

The first loop openings in the pm bench left the unused injection capacitors on their nodes. With the FVF gate
grounded through one of them, the error-amplifier loop showed 31 degrees, where it has over 80. Unused
openings now shrink their capacitors to 1 aF.

The first step decks saved the pass pin's node voltage and not its current, so the record had no MPA current.
