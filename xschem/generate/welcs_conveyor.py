#!/usr/bin/python3
# ------------------------------------------------------------------
# welcs_conveyor.py   Writes the welcs_conveyor.sch schematic
# ------------------------------------------------------------------

from schematic import Schematic, main

# Unit devices (W, L). Every current ratio is a mult of one unit, because
# the kit's model bins break ratios between devices of different sizes.
# welcs_bias.py builds its references from the same units.
UNIT = {
    "source_p":         (2.3, 2),      # 5 uA at vbp
    "sink_n":           (0.84, 2),     # 5 uA at vbn
    "follower_n":       (6, 0.5),
    "follower_p":       (16, 0.5),
    "fold_cascode_p":   (6, 0.35),
    "fold_cascode_n":   (2, 0.25),
    "mirror_n":         (0.5, 0.5),
    "mirror_p":         (0.5, 0.5),
    "mirror_cascode_n": (0.5, 0.5),
    "mirror_cascode_p": (1, 0.5),
    "control_n":        (1, 0.5),
    "control_p":        (2, 0.5),
}

FOLD_UNITS           = 7
FOLLOWER_UNITS       = 5
FOLD_CASCODE_UNITS   = 2
MIRROR_INPUT_UNITS   = 5
MIRROR_OUTPUT_UNITS  = 18
MIRROR_CASCODE_UNITS = 10
FIXED_UNITS          = 25
CONTROL_UNITS        = 3


def build():
    cell = Schematic("welcs_conveyor", "class-AB current conveyor pair with trim and reset",
                     columns=8, digits=3, naming="suffix")
    cell.port("io", "np", "nn")
    cell.port("out", "zp", "zn")
    cell.port("io", "vcm")
    cell.port("in", "trim0", "trim1", "trim2", "cin", "zrst", "park", "ctln", "ctlp",
              "vbn", "vbp", "vcnf", "vcpf", "vcnm", "vcpm")
    cell.port("io", "vdd", "vss")

    cell.section("Control drivers")
    cell.inverter("MDCI", "cin", "cinb", 0.42, 0.84, "minimum inverter, PMOS twice the NMOS")
    cell.nor("MDCN", ["cinb", "park"], "cin_n", 0.42, 1.26, "nor2, series PMOS three times the NMOS")
    cell.inverter("MDCB", "cin_n", "cin_gb", 0.84, 1.68, "input switch PMOS gates")
    cell.inverter("MDCG", "cin_gb", "cin_g", 0.84, 1.68, "input switch NMOS gates")
    cell.nor("MDZN", ["zrst", "park"], "zrst_n", 0.42, 1.26, "nor2, series PMOS three times the NMOS")
    cell.inverter("MDZG", "zrst_n", "zrst_g", 0.42, 0.84, "output reset NMOS gates")
    cell.inverter("MDZB", "zrst_g", "zrst_gb", 0.42, 0.84, "output reset PMOS gates")

    # Trim leg selection: a selected leg gets the cascode bias, the others
    # are cut off and their dump legs take the current to vcm.
    cell.section("Trim leg selection")
    for k in range(3):
        on, off = "trim%d_g" % k, "trim%d_b" % k
        cell.inverter("MDT%dA" % k, "trim%d" % k, off, 0.42, 0.84, "static trim input driver")
        cell.inverter("MDT%dB" % k, off, on, 0.42, 0.84, "restores trim polarity")
        cell.transmission_gate("MSN%dT" % k, "vcnm", "tn%d" % k, on, off, 0.42, 0.42,
                               "static selector, minimum size", lvt=False)
        cell.mos("MSN%dTD" % k, "n", "tn%d" % k, off, "vss", "vss", 0.42, 0.15, "cuts the NMOS trim leg off")
        cell.transmission_gate("MSN%dD" % k, "vcnm", "tnd%d" % k, off, on, 0.42, 0.42,
                               "static selector, minimum size", lvt=False)
        cell.mos("MSN%dDD" % k, "n", "tnd%d" % k, on, "vss", "vss", 0.42, 0.15, "cuts the NMOS dump leg off")
        cell.transmission_gate("MSP%dT" % k, "vcpm", "tp%d" % k, on, off, 0.42, 0.42,
                               "static selector, minimum size", lvt=False)
        cell.mos("MSP%dTU" % k, "p", "tp%d" % k, on, "vdd", "vdd", 0.42, 0.15, "cuts the PMOS trim leg off")
        cell.transmission_gate("MSP%dD" % k, "vcpm", "tpd%d" % k, off, on, 0.42, 0.42,
                               "static selector, minimum size", lvt=False)
        cell.mos("MSP%dDU" % k, "p", "tpd%d" % k, off, "vdd", "vdd", 0.42, 0.15, "cuts the PMOS dump leg off")

    # Follower replica. Low-threshold mirrors feed it, because a folding
    # source unit has too little headroom above gn at 1.7 V.
    cell.section("Follower replica")
    cell.mos("MRE",  "n",  "s_re", "vbn",  "vss",  "vss", *UNIT["sink_n"],
             note="5 uA, drain held like the folding sinks")
    cell.mos("MREC", "nl", "vrt",  "vcnf", "s_re", "vss", *UNIT["fold_cascode_n"], note="folding cascode unit")
    cell.mos("MRD",  "pl", "vrt",  "vrt",  "vdd",  "vdd", 4, 1, note="lvt diode, 5 uA reference of MRT")
    cell.mos("MRT",  "pl", "gn",   "vrt",  "vdd",  "vdd", 4, 1, note="replica source")
    cell.mos("MRN",  "nl", "gn",   "gn",   "vcm",  "vcm", *UNIT["follower_n"],
             note="nmos follower replica, own p-well")
    cell.mos("MRP",  "pl", "gp",   "gp",   "vcm",  "vcm", *UNIT["follower_p"], note="pmos follower replica")
    cell.mos("MRB",  "nl", "gp",   "vrb",  "vss",  "vss", 2, 1, note="replica sink")
    cell.mos("MRF",  "nl", "vrb",  "vrb",  "vss",  "vss", 2, 1, note="lvt diode, 5 uA reference of MRB")
    cell.mos("MRG",  "p",  "s_rg", "vbp",  "vdd",  "vdd", *UNIT["source_p"],
             note="5 uA, drain held like the folding sources")
    cell.mos("MRGC", "pl", "vrb",  "vcpf", "s_rg", "s_rg", *UNIT["fold_cascode_p"], note="folding cascode unit")

    # Conveyor halves. Each side drives the opposite output.
    for side, other in (("p", "n"), ("n", "p")):
        tag = side.upper()
        x, z = "x_" + side, "z" + other
        f1, f2 = "f1_" + side, "f2_" + side
        gnm, gpm = "gnm_" + side, "gpm_" + side
        ani, ano = "ani_" + side, "ano_" + side
        api, apo = "api_" + side, "apo_" + side
        cell.section("Side %s, drives %s" % (side, z))

        # Input switch and followers
        cell.mos("MI%sN" % tag, "nl", "n" + side, "cin_g", x, x, 14, 0.15,
                 note="input switch, own p-well tied to X, about 150 ohm with the pmos")
        cell.mos("MI%sP" % tag, "pl", "n" + side, "cin_gb", x, "vdd", 16, 0.35, note="input switch PMOS")
        cell.mos("MF%sN" % tag, "nl", f1, "gn", x, x, *UNIT["follower_n"], mult=FOLLOWER_UNITS,
                 note="nmos follower, own p-well")
        cell.mos("MF%sP" % tag, "pl", f2, "gp", x, x, *UNIT["follower_p"], mult=FOLLOWER_UNITS,
                 note="pmos follower")

        # Folding
        cell.mos("MT%s" % tag, "p", f1, "vbp", "vdd", "vdd", *UNIT["source_p"], mult=FOLD_UNITS,
                 note="upper folding source")
        cell.mos("MB%s" % tag, "n", f2, "vbn", "vss", "vss", *UNIT["sink_n"], mult=FOLD_UNITS,
                 note="lower folding sink")
        cell.mos("MC%sP" % tag, "pl", gnm, "vcpf", f1, f1, *UNIT["fold_cascode_p"], mult=FOLD_CASCODE_UNITS,
                 note="folding cascode")
        cell.mos("MC%sN" % tag, "nl", gpm, "vcnf", f2, "vss", *UNIT["fold_cascode_n"], mult=FOLD_CASCODE_UNITS,
                 note="folding cascode")

        # NMOS output mirror
        cell.mos("MN%sI" % tag, "n", ani, gnm, "vss", "vss", *UNIT["mirror_n"], mult=MIRROR_INPUT_UNITS,
                 note="nmos mirror input")
        cell.mos("MN%sIC" % tag, "nl", gnm, "vcnm", ani, "vss", *UNIT["mirror_cascode_n"],
                 mult=MIRROR_CASCODE_UNITS, note="input cascode")
        cell.mos("MN%sO" % tag, "n", ano, gnm, "vss", "vss", *UNIT["mirror_n"], mult=MIRROR_OUTPUT_UNITS,
                 note="nmos mirror output, 18 units on 5")
        cell.mos("MN%sM" % tag, "n", ano, "ctln", "vss", "vss", *UNIT["control_n"], mult=CONTROL_UNITS,
                 note="common-mode control")
        cell.mos("MN%sC" % tag, "nl", z, "vcnm", ano, "vss", *UNIT["mirror_cascode_n"], mult=FIXED_UNITS,
                 note="fixed part, 25 of 32 units")
        for k in range(3):
            units = 2 ** k
            cell.mos("MN%sT%d" % (tag, k), "nl", z, "tn%d" % k, ano, "vss", *UNIT["mirror_cascode_n"],
                     mult=units, note="trim leg, %d units" % units)
            cell.mos("MN%sD%d" % (tag, k), "nl", "vcm", "tnd%d" % k, ano, "vss", *UNIT["mirror_cascode_n"],
                     mult=units, note="dump leg, as the trim leg")

        # PMOS output mirror
        cell.mos("MP%sI" % tag, "pl", api, gpm, "vdd", "vdd", *UNIT["mirror_p"], mult=MIRROR_INPUT_UNITS,
                 note="pmos mirror input")
        cell.mos("MP%sIC" % tag, "pl", gpm, "vcpm", api, "vdd", *UNIT["mirror_cascode_p"],
                 mult=MIRROR_CASCODE_UNITS, note="input cascode")
        cell.mos("MP%sO" % tag, "pl", apo, gpm, "vdd", "vdd", *UNIT["mirror_p"], mult=MIRROR_OUTPUT_UNITS,
                 note="pmos mirror output, 18 units on 5")
        cell.mos("MP%sM" % tag, "pl", apo, "ctlp", "vdd", "vdd", *UNIT["control_p"], mult=CONTROL_UNITS,
                 note="common-mode control")
        cell.mos("MP%sC" % tag, "pl", z, "vcpm", apo, "vdd", *UNIT["mirror_cascode_p"], mult=FIXED_UNITS,
                 note="fixed part")
        for k in range(3):
            units = 2 ** k
            cell.mos("MP%sT%d" % (tag, k), "pl", z, "tp%d" % k, apo, "vdd", *UNIT["mirror_cascode_p"],
                     mult=units, note="trim leg, %d units" % units)
            cell.mos("MP%sD%d" % (tag, k), "pl", "vcm", "tpd%d" % k, apo, "vdd", *UNIT["mirror_cascode_p"],
                     mult=units, note="dump leg, as the trim leg")

        # Output reset
        cell.transmission_gate("MZ%s" % tag, "z" + side, "vcm", "zrst_g", "zrst_gb", 1, 2, "output reset")

    cell.section("Wire loads")
    for side in "pn":
        tag = side.upper()
        cell.wire("Cw%s1" % tag, "z" + side, "vss", "8f", "8 fF output wiring")
        cell.wire("Cw%s2" % tag, "x_" + side, "vss", "5f", "5 fF input wiring")
        cell.wire("Cw%s3" % tag, "f1_" + side, "vss", "3f", "3 fF folding node wiring")
        cell.wire("Cw%s4" % tag, "f2_" + side, "vss", "3f", "3 fF folding node wiring")
    return cell


if __name__ == "__main__":
    main(build)
