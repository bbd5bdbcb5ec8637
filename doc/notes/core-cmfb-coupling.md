# Outputs' common mode lost on the drawn core

## What fails

On the first extracted core at tt, both conveyor outputs fell from 0.9 V to about 0.3 V during every
transfer, where the schematic moves them by 0.1 to 0.15 V. The CMFB's NMOS control line (ctln) rose from
0.70 V to about 0.90 V at each transfer instead of following the outputs down. The charge gain read -0.54
to -0.71 over the trim codes.

## Cause

The CMFB stores its control voltages on ctln and ctlp, which only the four 1.4 um capacitors from the
outputs and the refresh switches drive. Their spines ran next to the spines of zrst_g, zrst_gb, cin_g and
cin_gb for about 300 um, and their tracks lay beside driver lines in the channels. The edges of those lines
coupled more charge onto ctln than the outputs did through the CMFB capacitors.

## Fix

ctln and ctlp now run between supply spines and empty columns, away from the driver spines, and their
tracks take levels of their own at the channel edge. The control lines then move with the outputs as on the
schematic, and the charge gain at tt rose to -0.68 to -0.95 over the codes.
