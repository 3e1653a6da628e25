* LNA control logic

.subckt lna_ctrl en trim0 trim1 trim2 trim3 trim4 dac_bn0 dac_bn1 dac_bn2 dac_bn3 dac_bn4 pd pdb vdd vss

* buffer the enable
xinv_en en_n en vdd vss sg13g2_inv_1 $ drives only the pdb inverter
xinv_pdb pdb en_n vdd vss sg13g2_inv_2 $ pdb fans out to the bit gates and about 200 fF of switch gates
xinv_pd pd pdb vdd vss sg13g2_inv_2 $ pd drives the fixed-unit switches, about 200 fF

* gate the trim bits, active low
xnand0 dac_bn0 trim0 pdb vdd vss sg13g2_nand2_1 $ bit 0 switches, a few fF
xnand1 dac_bn1 trim1 pdb vdd vss sg13g2_nand2_1 $ bit 1 switches, a few fF
xnand2 dac_bn2 trim2 pdb vdd vss sg13g2_nand2_1 $ bit 2 switches, tens of fF
xnand3 dac_bn3 trim3 pdb vdd vss sg13g2_nand2_1 $ bit 3 switches, tens of fF
xnand4 dac_bn4 trim4 pdb vdd vss sg13g2_nand2_1 $ bit 4 switches, under 100 fF, slow edges are harmless for a static trim

.ends lna_ctrl
