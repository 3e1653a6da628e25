# Floorplan

The macro's floorplan places the three coils, the large MIM capacitors, the output stage
and the drawn core so that every RF wire between blocks is short and its length can be
estimated. Only the core (lna_core with its DAC) is drawn today. Until the bias network
and the output stage are drawn, ip/lna.spice and ip/lna_out.spice carry a wire load for
every net between blocks, taken from the lengths below at 0.17 fF/um with the kit's
`cparasitic`, which follows the cap corner.

```
   rfin pad                                                          rfout pad
      |  50 um                                                           ^  50 um
  +---+---+  rfc 80 um   +---------------------+                  +------+------+
  |  Cdc  |------------->|                     |                  |  Cb 45x45   |
  | 58x58 |              |   Lg 9.4 nH, Q 15   |                  +------^------+
  +-------+              |     about 340 um    |                         | out 100 um
                         |                     |          +--------------+---------+
  +-------+ +----+       +----------+----------+          | Xmp0..9 (10 PCells)    |
  |  Cf   | | Rf |                  | rfg 150 um          | Xmn0..4, Rfb, Rdc      |
  | 58x58 | | Rg |<----+            v                     | output pair, 120x150 um|
  +-------+ +----+     |  +----------------------+        +---^------^------^------+
                vb 100 um |      lna_core        |  gate_n 60 um |   fb 50 um  | gate_p 100 um
                       +--|  106 x 357 um        |   rfd 150 um  +-----+ +---+---+ +-----+-+ +------+
                          |  DAC and replica     |-------------->| Ccn | |  Cfb  | |  Ccp  | |  Ct  |
                          |  M2 (cascode row)    |       |       |37x37| | 37x37 | | 52x52 | | 35x35|
                 +-----+  |  M1 (input row)      |       |       +-----+ +-------+ +-------+ +------+
                 | Cex |--|                      |       v
                 |15x15|  +----------+-----------+   +---------+
                 +-----+             | rfs 100 um    | Ld 1.8n |
                                     v  (0.07 nH)    | Q 10    |
                               +-----------+         | 180 um  |
                               | Ls 0.9 nH |         +---------+
                               |  Q 10     |
                               |  130 um   |
                               +-----------+
```

M1 and M2 sit in the bottom rows of the core, so rfg, rfs and rfd leave its lower edge,
and Ls is placed right under M1. Cex sits at the core's edge between rfg and rfs. The
output stage is placed between Ld and the rfout pad, with Ct, the two coupling
capacitors and the feedback block Cfb on rfd beside it. Its ten PMOS PCells and five
NMOS PCells sit in one block of about 120 x 150 um with Rfb and the PMOS gate feed Rdc,
so the joined drain (out) runs about 150 um to the fifteen drains, Rfb, Rdc and Cb, and
the PMOS gate line (gate_p) about 100 um along the ten PMOS PCells. Ld is 1.8 nH, about
180 um across. A shunt coil on the output, which would tune out its capacitance, is not
placed (Output stage).

## Wire loads

| Net | From and to | Length (um) | Load (fF) | Instance |
|---|---|---|---|---|
| rfin | pad to Cdc | 50 | 8.5 | Xwrfin |
| rfc | Cdc to Lg | 80 | 13.6 | Xwrfc |
| rfg | Lg to the core, with Cex and Rg | 150 | 25.5 | Xwrfg |
| rfs | the core to Ls, with Cex | 100 | 17.0 | Xwrfs |
| vb | the core to Rf | 100 | 17.0 | Xwvb |
| rfd | the core to Ld, Ct, Cfb and the coupling capacitors | 150 | 25.5 | Xwrfd |
| gate_n (lna_out) | Ccn and Rbn to the five NMOS gates | 60 | 10.2 | Xwgn |
| gate_p (lna_out) | Ccp and Rdc to the ten PMOS gates | 100 | 17.0 | Xwgp |
| out (lna_out) | the fifteen drains to Rfb, Rdc and Cb | 150 | 25.5 | Xwout |
| fb (lna_out) | Rfb to Cfb | 50 | 8.5 | Xwfb |
| rfout | Cb to the pad | 50 | 8.5 | Xwrfout |
| vbn | the DAC to the output stage's replica | 200 | 34.0 | Xwvbn |
| pd, pdb | the logic across the macro | 300 each | 51.0 each | Xwpd, Xwpdb |
| dac_bn0 to dac_bn4 | the logic to the DAC | 150 each | 25.5 each | Xwbn0 to Xwbn4 |

The rfs lead also carries a series wire inductance of 0.07 nH (Xlws), the inductance of a
100 um line of 10 um width over the substrate, with the same Q of 10 as the source coil.
It adds to Ls in the input match, so the match is centred with it in place.

When a block is drawn, its extracted netlist replaces the loads of the nets inside it, and
the loads of the nets that it reaches are shortened to the wire outside it.
