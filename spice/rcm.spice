* -----------------------------------------------------------------------------
* rcm.spice : 8-bit reconfigurable counter memory
* -----------------------------------------------------------------------------

.subckt rcm vdd vss spike sleep saturate read write bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7

* driver
xdriver vdd vss spike read write phase_w phase_w_b phase_a phase_a_b hold hold_b
+ read_en read_en_b write_en write_en_b sleep sleep_b saturate carry7 rcm_driver

* slices, carry from bit 0 upwards
xslice0 vdd vss bit0 vdd   vss     carry0 carry0_b phase_w phase_w_b phase_a phase_a_b
+ hold hold_b read_en read_en_b write_en write_en_b sleep sleep_b rcm_slice
xslice1 vdd vss bit1 carry0 carry0_b carry1 carry1_b phase_w phase_w_b phase_a phase_a_b
+ hold hold_b read_en read_en_b write_en write_en_b sleep sleep_b rcm_slice
xslice2 vdd vss bit2 carry1 carry1_b carry2 carry2_b phase_w phase_w_b phase_a phase_a_b
+ hold hold_b read_en read_en_b write_en write_en_b sleep sleep_b rcm_slice
xslice3 vdd vss bit3 carry2 carry2_b carry3 carry3_b phase_w phase_w_b phase_a phase_a_b
+ hold hold_b read_en read_en_b write_en write_en_b sleep sleep_b rcm_slice
xslice4 vdd vss bit4 carry3 carry3_b carry4 carry4_b phase_w phase_w_b phase_a phase_a_b
+ hold hold_b read_en read_en_b write_en write_en_b sleep sleep_b rcm_slice
xslice5 vdd vss bit5 carry4 carry4_b carry5 carry5_b phase_w phase_w_b phase_a phase_a_b
+ hold hold_b read_en read_en_b write_en write_en_b sleep sleep_b rcm_slice
xslice6 vdd vss bit6 carry5 carry5_b carry6 carry6_b phase_w phase_w_b phase_a phase_a_b
+ hold hold_b read_en read_en_b write_en write_en_b sleep sleep_b rcm_slice
xslice7 vdd vss bit7 carry6 carry6_b carry7 carry7_b phase_w phase_w_b phase_a phase_a_b
+ hold hold_b read_en read_en_b write_en write_en_b sleep sleep_b rcm_slice

* The top carry tells the driver that the count is 0xFF.

.ends rcm
