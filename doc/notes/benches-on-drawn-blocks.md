# Benches and faults on the drawn blocks

## Devices named by instance

**Seen.** With the LO buffer, the CMFB amplifier, the bias generator and the
enable cell extracted, the power_down bench stopped on "no device
xdut.xcmfb.xm5", bias_op's clamp currents (`@n.xdut.xlobuf.xmx...`) did not
exist, and the noise bench refused the LO buffer's pair, whose two devices
had become eight fingers.

**Cause.** The benches named those blocks' devices by their schematic
instances. An extraction renumbers every device (X0, X1, ...) and lists each
finger, some source first.

**Fix.** fagim.devices.BLOCK_DEVICES names each device by what it does and
finds it by its terminal nets, in the block's own names (its ports and the
nets its drawing labels), with fingers summed and turned round where needed.
The power-down switches are found by their channel alone, so that a switch
driven from the wrong polarity of EN is still read. bias_op became a command
bench that writes its probes from that lookup. tests/test_devices.py covers
the schematic and an extraction-like LO buffer.

## Faults that no longer reached the simulation

**Seen.** The VOCMREF string fault and the swapped CMFB inputs patched only
cells/: once bias_gen and cmfb were drawn, the whole mixer simulated their
extractions and neither patch changed a figure. The VOCMREF patch no longer
applied at all after the string was cut into units.

**Fix.** Each fault patches the drawing as well and is rebuilt by make gds
in the fault's copy: the swapped inputs in cells/cmfb.spice and
layout/cmfb.py, the EN polarity slip (moved from the LO clamp's string to
bias_gen's string switches) in both bias_gen files, and the VOCMREF string
in the drawing alone, its units drawn 1 um long, which LVS cannot see. By
hand: startup 7 us at tt with the swap, off_current 35.2 uA at tt with the
polarity slip, iip3 -8.93 dBm at ss_hot with the long string; all three were
caught in CI's faults check (run A).
