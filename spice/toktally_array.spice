* -----------------------------------------------------------------------------
* toktally_array.spice : two by two tiles, for the abutment check
* -----------------------------------------------------------------------------
* Tiles in a row share that row's lines, tiles in a column share its eight
* columns, and the supply rails and straps join every tile.

.subckt toktally_array vdd vss
+ vc_0 vref_0 vbn_0 gr_0 power_down_0 read_0 write_0 saturate_0
+ vc_1 vref_1 vbn_1 gr_1 power_down_1 read_1 write_1 saturate_1
+ bit0_0 bit1_0 bit2_0 bit3_0 bit4_0 bit5_0 bit6_0 bit7_0
+ bit0_1 bit1_1 bit2_1 bit3_1 bit4_1 bit5_1 bit6_1 bit7_1
+ sense_00 sense_01 sense_10 sense_11

* row 0
x00 vdd vss vc_0 vref_0 vbn_0 sense_00 gr_0 power_down_0 read_0 write_0 saturate_0
+   bit0_0 bit1_0 bit2_0 bit3_0 bit4_0 bit5_0 bit6_0 bit7_0  toktally_pixel
x01 vdd vss vc_0 vref_0 vbn_0 sense_01 gr_0 power_down_0 read_0 write_0 saturate_0
+   bit0_1 bit1_1 bit2_1 bit3_1 bit4_1 bit5_1 bit6_1 bit7_1  toktally_pixel

* row 1
x10 vdd vss vc_1 vref_1 vbn_1 sense_10 gr_1 power_down_1 read_1 write_1 saturate_1
+   bit0_0 bit1_0 bit2_0 bit3_0 bit4_0 bit5_0 bit6_0 bit7_0  toktally_pixel
x11 vdd vss vc_1 vref_1 vbn_1 sense_11 gr_1 power_down_1 read_1 write_1 saturate_1
+   bit0_1 bit1_1 bit2_1 bit3_1 bit4_1 bit5_1 bit6_1 bit7_1  toktally_pixel

.ends toktally_array
