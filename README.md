# toktally

toktally is a hard macro for a digital-pixel image sensor on IHP SG13G2. It
is one self-resetting spiking pixel whose 8-bit count lives in a
reconfigurable counter memory (RCM): a ripple XOR incrementer with static
cells B0 to B7 and dynamic cells A0 to A7, in place of flip-flops. Every
device is a 1.2 V sg13_lv MOS.

Photocurrent discharges the sense node from VC = 0.95 V. When the node falls
to VREF = 0.65 V the comparator fires, a latched three-stage chain turns the
reset PMOS on until the node is back at VC, and the delayed pulse (the spike)
makes the RCM write A + 1 into B. A then follows B again through B's read
buffer. B0 to B7 are read and written through pass gates on eight columns.

```
 light -> [photodiode] -> sense --+--> [comparator] -- fire_raw --> [mode_decode] -- fire --> [reset_chain] -- spike --> [rcm]
                                  ^        ^    ^                      ^     |  run, hold        |                  |
               vc -- reset PMOS --+      vref  vbn         gr, power_down    +-------------------+           bit0..bit7
```

## 1 Results

All figures below come from the schematic (transistors with estimated wire
loads; nothing is drawn yet), from the run named in the last column. Rows
that stand open are listed in signoff/pending with their reasons.

RESULTS_TABLE

## 2 Getting started

The project needs ngspice, xschem, GNU make, Python 3, the IHP SG13G2 PDK
under `$PDK_ROOT` and `signoff`, the sign-off command of this machine. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

Main job, the whole pixel counting a photocurrent step at typical (prints
the readout error, the spike count and the dead time):

    make function-typ

All tests, as CI runs them (netlists, measurement tests, and `signoff run`
whole on each configuration in signoff/):

    bash .ci/run

## 3 Layout of the repository

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: comparator, reset_chain, mode_decode, rcm_driver, rcm_slice |
| spice/ | hand-written levels above them: rcm, toktally_pixel |
| benches/ | one ngspice deck per row, the shared fixture and measurement scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | measurement tests (cases/) and planted faults (faults/) |
| doc/ | design review, failures, CI time and the mode race sweep |

`make mode-race` runs the full mode race sweep outside CI; its results are in
doc/mode_race.rst.
