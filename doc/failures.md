# Design failures

Each entry gives what failed, the cause and the fix. Figures are from the schematic
(transistors with estimated wire loads) at tt unless a corner is named. They come
from the bench named in the entry, run with `signoff sim` on the design as it stood
then, or from a scratch copy of a bench where the entry says so. Scratch decks are
not kept in the project.

## Input device noise with narrow fingers

M1 drawn as 96 fingers of 1 um gave a noise figure of 3.41 dB for the core alone
(scratch .noise deck of the core with ideal bias, rfd as output), against 2.51 dB
with 16 fingers of 6 um. The RF model of sg13_lv_nmos adds substrate resistances
(rbulko and rwello scale with ng/w), and their noise grew faster than the gate
resistance's fell. M1 and the cascode now use 16 fingers of 6 um, and the replica
is one finger of the same width.

## Trim range of the first DAC

With K = 20 and I_u = 6.5 uA, as first planned, the whole-circuit trim landed at
code 3 at tt and clipped to code 0 at ss_hot (twotone bench). Code 0 also set the
worst noise figure, 4.51 dB (noise bench), because it starved both M1 and the
output stage at 0.6 of the null current. The two-tone trims put the ss null about
22% below tt, less than the hand estimate. K is now 34 units of 3.25 uA, which
spans about 0.74 to 1.41 of the tt null current and brings the worst-code noise
figure down.

## Quadrature IM3 from the rfd tank

After the trim nulled the in-phase G3, the IIP3 at tt was still -2.76 dBm
(twotone bench, code 3). A scratch copy of the bench's deck that also wrote rfd
showed the core at +7 dBm to rfd, and an output IM3 almost wholly in quadrature
with the fundamental (G3/G1 of -0.03 + 6.2j per V^2). M1's
second harmonic develops a voltage on the rfd tank, which was about -j21 Ohm at
4.9 GHz with Ld = 2.5 nH, and the output device's g2 mixes it back to 2f1-f2. The
trim cannot null a quadrature term. Ld is now 1.2 nH with 3.3 pF, which halves the
tank's impedance at 2f. The quadrature term fell to 4.0j in the same scratch deck,
and the IIP3 after trim rose to -0.77 dBm (twotone bench).

## Cascode on the output device

A cascode was tried on the output device to hold its drain still. The IIP3 after
trim fell to -3.47 dBm and the gain at code 0 to 9.5 dB (twotone and ac benches),
because the lower V_DS of the output device moved its current and its third-order
null. The cascode was not kept.

## Output device on its own null

With the output device at its own Gm3 null (53 uA/um), its drain swing still made
it compressive, and the whole-circuit null moved down to code 3 at tt, leaving no
range below it for ss and mismatch. The device is now twice as wide at the same
current (26 uA/um). There its own g3 is expansive and offsets the drain-swing
compression, the tt trim code moved to 12, and gm rose, which raised the worst-code
gain from 11.4 to 13.5 dB and lowered the worst-code noise figure from 4.18 to
3.84 dB.
