* Lumped coil
* Series inductance with the loss resistance that gives quality factor q at
* 2.45 GHz. The coils sit outside the drawn core, so this is the only model
* of them that any bench sees.
.subckt lna_coil a b l=1n q=10
L1 a mid {l}
R1 mid b {2*3.141592653589793*2.45e9*l/q}
.ends lna_coil
