* ------------------------------------------------------------------
* welcs_probes.spice   Inner nodes that the channel benches probe
* ------------------------------------------------------------------

* Gates of the switches that share the node at the P11 rise, as drawn in
* the leaves (n is the NMOS gate, p the PMOS gate). The benches read them
* only through these variables.
.control
set probe_write_a1_0_n = xdut.xchargeamp.xresmem.a1_0_wrg
set probe_write_a1_0_p = xdut.xchargeamp.xresmem.a1_0_wrgb
set probe_write_a1_1_n = xdut.xchargeamp.xresmem.a1_1_wrg
set probe_write_a1_1_p = xdut.xchargeamp.xresmem.a1_1_wrgb
set probe_write_a2_0_n = xdut.xchargeamp.xresmem.a2_0_wrg
set probe_write_a2_0_p = xdut.xchargeamp.xresmem.a2_0_wrgb
set probe_write_a2_1_n = xdut.xchargeamp.xresmem.a2_1_wrg
set probe_write_a2_1_p = xdut.xchargeamp.xresmem.a2_1_wrgb
set probe_write_a2_2_n = xdut.xchargeamp.xresmem.a2_2_wrg
set probe_write_a2_2_p = xdut.xchargeamp.xresmem.a2_2_wrgb
set probe_cin_n        = xdut.xchargeamp.xconveyor.cin_g
set probe_cin_p        = xdut.xchargeamp.xconveyor.cin_gb
set probe_reset_n      = xdut.xcdac.nrstg
set probe_reset_p      = xdut.xcdac.nrstb
.endc
