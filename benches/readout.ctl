* -----------------------------------------------------------------------------
* readout.ctl : column word at time tread, against the word expect
* -----------------------------------------------------------------------------
* q0 to q7 are the column inverters' outputs, so a low q reads as a one.
* Gives count (the word read) and bits_wrong (bits that differ from expect).
* expect is rounded first, since a word passed as 255.0 can arrive as
* 254.99999999999997, whose lowest bit floor() reads as 0.
let readout_index = floor(mean(time lt tread) * length(time) + 0.5)
let readout_half  = 0.5 * v(vdd_bench)[readout_index]
let count      = 0
let bits_wrong = 0
let readout_word = floor(expect + 0.5)
let readout_bit = (v(q0)[readout_index] lt readout_half)
let count      = count + readout_bit
let bits_wrong = bits_wrong + (readout_bit ne (readout_word - 2 * floor(readout_word / 2)))
let readout_bit = (v(q1)[readout_index] lt readout_half)
let count      = count + 2 * readout_bit
let bits_wrong = bits_wrong + (readout_bit ne (floor(readout_word / 2) - 2 * floor(readout_word / 4)))
let readout_bit = (v(q2)[readout_index] lt readout_half)
let count      = count + 4 * readout_bit
let bits_wrong = bits_wrong + (readout_bit ne (floor(readout_word / 4) - 2 * floor(readout_word / 8)))
let readout_bit = (v(q3)[readout_index] lt readout_half)
let count      = count + 8 * readout_bit
let bits_wrong = bits_wrong + (readout_bit ne (floor(readout_word / 8) - 2 * floor(readout_word / 16)))
let readout_bit = (v(q4)[readout_index] lt readout_half)
let count      = count + 16 * readout_bit
let bits_wrong = bits_wrong + (readout_bit ne (floor(readout_word / 16) - 2 * floor(readout_word / 32)))
let readout_bit = (v(q5)[readout_index] lt readout_half)
let count      = count + 32 * readout_bit
let bits_wrong = bits_wrong + (readout_bit ne (floor(readout_word / 32) - 2 * floor(readout_word / 64)))
let readout_bit = (v(q6)[readout_index] lt readout_half)
let count      = count + 64 * readout_bit
let bits_wrong = bits_wrong + (readout_bit ne (floor(readout_word / 64) - 2 * floor(readout_word / 128)))
let readout_bit = (v(q7)[readout_index] lt readout_half)
let count      = count + 128 * readout_bit
let bits_wrong = bits_wrong + (readout_bit ne (floor(readout_word / 128) - 2 * floor(readout_word / 256)))
