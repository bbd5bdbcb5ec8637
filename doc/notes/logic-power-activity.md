# Gated clocks counted at the full clock rate in the logic power

## What failed

The first OpenSTA power estimate of the logic read the Icarus VCD with read_vcd and gave 0.685 mW, with
0.56 mW in the registers. Only the 84 port bits took an activity from the file (report_activity_annotation),
so every register clocked behind a sky130_fd_sc_hd__dlclkp gate was charged the full 192 MHz clock.

## Cause

The VCD comes from the RTL, which has nets and no cell pins. read_vcd annotates pins only, and inside the
flattened netlist it found none of the RTL names. OpenSTA then propagates the clock through each clock gate as
a clock, whatever its enable does.

## Fix

meas/power.py counts the transitions and the high time of every recorded bit itself, and sets them with
set_power_activity on the output pin that drives the net of the same name in the synthesised netlist (146 pins:
ports, register outputs, the gate enables and the gated clocks). OpenSTA propagates activity to the other nets.
The estimate fell to 0.521 mW (registers 0.346 mW, gates and other cells
0.100 mW, clock nets 0.074 mW). The script fails if fewer than 80 % of the recorded bits reach a pin, so that a renamed net
cannot bring back the full-rate count unseen.
