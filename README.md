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

The following table gives the worst value of each row over the corners it
runs at (typ, slow, fast, sf and fs unless a corner is named). Every figure
was made by the CI run of commit 7876dcd on 2026-12-22 (`bash .ci/run` on a
clean clone), from the schematic; its report is build/signoff/toktally.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Function, readout minus spikes | 0 counts | 0 | every corner |
| Function, spikes in the window | at least 8 | 11 | fs |
| Memory, bits wrong over four words | 0 bits | 0 | every corner |
| Carry 0x7F, miscount | 0 counts | 0 | every corner |
| Carry 0x7F, firing rate | at least 5 MHz | 5.89 MHz | fs |
| Carry 0xFF, miscount | 0 counts | 0 | every corner |
| Carry 0xFF, firing rate | at least 5 MHz | 5.89 MHz | fs |
| Dead time at 5 MHz | at most 100 ns | 48 ns | slow |
| Mismatch, miscounts and misreads, 60 samples | 0 counts | 0 | slow |
| Mismatch, lowest firing rate of 60 samples | at least 1 MHz | 1.091 MHz | slow |
| Comparator offset sigma, 60 samples | at most 6 mV | 2.64 mV | fs |
| Power at 1.07 MHz firing | at most 8 uW | 1.63 uW | typ |
| Power-down current | at most 50 nA | 34.1 nA | fast |
| Retention after 100 us of power-down | 0 bits | 0 | fast |
| Wake-up with 20 mV of overdrive | at most 500 ns | 143 ns | slow |
| Count after wake-up | 0 counts | 0 | slow |
| Reset switch leakage (stretch) | at most 10 pA | -0.016 pA | fast |
| Mode race: count error, change, runts | 0, 0 to 1, 0 | 0, 0 to 1, 0 | slow, fast |

The reset leakage figure is the pixel's whole leakage into the sense node at
20 mV above VREF (reset switch, comparator gate and junctions), net of the
photodiode's own; it is negative because the node loses more charge than the
reset switch supplies. The linearity and agreement rows (model) and the
sequencer and flow rows are not built yet and stand open.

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
the mode race sweep record (section 2).
