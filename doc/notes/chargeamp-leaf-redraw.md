# Charge amplifier leaf schematics redrawn as circuits

The conveyor, residue memory, CMFB and bias generator schematics (xschem/welcs_conveyor.sch,
welcs_resmem.sch, welcs_cmfb.sch and welcs_bias.sch) are drawn as circuits, with wires between the
devices, upright stacks, mirrored differential halves and the reason for each size beside the device.
The circuit did not change. Every instance and net keeps its name, so the probes of the benches and the
net labels of the core layout still apply.

## 1 Drawing

The conveyor has its two sides as mirror images across the middle, each with the PMOS mirror input,
the follower column, the NMOS mirror input and the output stage between vdd and vss rails. The output
cascodes of both sides sit next to each other, with their dump legs meeting on vcm in the middle. The
control drivers, follower replica, input switches, output resets and the three trim bits follow below,
the trim bits as three aligned rows of the same group. The residue memory has one row for each of its
five slots, each with its write, read and reset drivers followed by the p and n switches and
capacitors as mirror images. The bias generator is one column for each bias line between common
rails.

## 2 Comparison with the previous drawing

Each redrawn cell was netlisted with `make netlists` and compared with a saved copy of its netlist
from before the redrawing, by netgen with the kit's setup (sky130A_setup.tcl) and line by line after
joining continuation lines. The table lists the netgen results.

| Cell | Devices | Nets | Netgen result | Property differences |
|---|---|---|---|---|
| welcs_cmfb | 18 | 14 | circuits match uniquely | none |
| welcs_bias | 25 | 19 | circuits match uniquely | none |
| welcs_conveyor | 148 | 72 | circuits match uniquely | none |
| welcs_resmem | 254 | 122 | circuits match uniquely | none |

The line comparison found the same instances, with the same names, terminal nets and parameters, and
the same ports in the same order, in every cell. The netlists differ only in the order of their
instance lines. The CMFB's vcm port is unconnected in both drawings.

The planted output-mirror fault (tests/faults/chargeamp_output_mirror.patch) was made again against the
new conveyor drawing, with the same four devices (MNPO, MPPO, MNNO and MPNO) at 12 units.

## 3 Bench and layout check

The chargegain bench was run at tt without samples on the new netlists and on the netlists from before
the redrawing. Every figure agrees to the five digits printed (gain -1.0071 at code 3, carry-over
0.0039 %, supply 239.29 uA, Vds margin -28.9 mV). Only the read-back charges rd2 and qr1 differ, at
the 1e-25 C level, which is solver noise from the changed instance order. The drawn core's LVS
(signoff extract of welcs_chargeamp) matches uniquely, with 441 devices and 194 nets on each side, as
before.
