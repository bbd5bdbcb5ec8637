#!/usr/bin/python3
# ------------------------------------------------------------------
# welcs_bias.py   Writes the welcs_bias.sch schematic
# ------------------------------------------------------------------

from schematic import Schematic, main
from welcs_conveyor import UNIT


def build():
    cell = Schematic("welcs_bias", "cascode bias generator fed from ibias", columns=8, digits=3, naming="suffix")
    cell.port("io", "ibias", "vcm")
    cell.port("out", "vbn", "vbp", "vcnf", "vcpf", "vcnm", "vcpm", "vcmn", "vcmp")
    cell.port("io", "vdd", "vss")

    source_w, source_l = UNIT["source_p"]
    sink_w, sink_l = UNIT["sink_n"]

    # Current-source gates
    cell.section("Folding source and sink gates")
    cell.mos("MB0",  "n",  "ibias", "ibias", "vss",  "vss",  sink_w, sink_l, mult=2, note="input diode, 10 uA")
    cell.mos("MB1",  "n",  "vbp",   "ibias", "vss",  "vss",  sink_w, sink_l, note="5 uA")
    cell.mos("MB2C", "pl", "vbp",   "vcpf",  "s_bp", "s_bp", *UNIT["fold_cascode_p"],
             note="drain held at the folding-node level")
    cell.mos("MB2",  "p",  "s_bp",  "vbp",   "vdd",  "vdd",  source_w, source_l, note="folding source unit")
    cell.mos("MB4",  "p",  "s_b4",  "vbp",   "vdd",  "vdd",  source_w, source_l, note="5 uA")
    cell.mos("MB4C", "pl", "vbn",   "vcpf",  "s_b4", "s_b4", *UNIT["fold_cascode_p"],
             note="folding cascode unit, as MB2C")
    cell.mos("MB3C", "nl", "vbn",   "vcnf",  "s_bn", "vss",  *UNIT["fold_cascode_n"],
             note="folding cascode unit, drain of MB3 held like the folding sinks")
    cell.mos("MB3",  "n",  "s_bn",  "vbn",   "vss",  "vss",  sink_w, sink_l, note="folding sink unit")

    # Cascode gates. The upper folding node sits a fixed step above vcm, so
    # the nmos followers' Vds, and with it their current, holds at every corner.
    cell.section("Cascode and control gates")
    cell.mos("MA0",  "p",  "s_cpf", "vbp",   "vdd",   "vdd",   source_w, 2.5, note="4 uA")
    cell.mos("MA1",  "nl", "s_cpf", "s_cpf", "vcm",   "vcm",   60, 0.5, note="sets F1 - vcm, own p-well")
    cell.mos("MA2",  "pl", "vcpf",  "vcpf",  "s_cpf", "s_cpf", *UNIT["fold_cascode_p"],
             note="folding cascode unit as a diode")
    cell.mos("MA3",  "n",  "vcpf",  "ibias", "vss",   "vss",   sink_w, 5, note="2 uA")
    cell.mos("MA4",  "p",  "vcnf",  "vbp",   "vdd",   "vdd",   source_w, 5, note="2 uA")
    cell.mos("MA5",  "nl", "vcnf",  "vcnf",  "s_cnf", "vss",   *UNIT["fold_cascode_n"],
             note="folding cascode unit as a diode")
    cell.mos("MA6",  "nl", "s_cnf", "s_cnf", "vss",   "vss",   2, 0.5, note="sets F2")
    cell.mos("MA7",  "p",  "vcnm",  "vbp",   "vdd",   "vdd",   source_w, 5, note="2 uA")
    cell.mos("MA8",  "nl", "vcnm",  "vcnm",  "s_cnm", "vss",   *UNIT["mirror_cascode_n"], mult=2,
             note="two mirror cascode units as a diode")
    cell.mos("MA9",  "nl", "s_cnm", "s_cnm", "vss",   "vss",   4, 0.5, note="sets the mirror drains")
    cell.mos("MA10", "pl", "s_cpm", "s_cpm", "vdd",   "vdd",   1.5, 0.5, note="sets the mirror drains")
    cell.mos("MA11", "pl", "vcpm",  "vcpm",  "s_cpm", "vdd",   *UNIT["mirror_cascode_p"], mult=2,
             note="two mirror cascode units as a diode")
    cell.mos("MA12", "n",  "vcpm",  "ibias", "vss",   "vss",   sink_w, 5, note="2 uA")
    cell.mos("MA13", "p",  "vcmn",  "vbp",   "vdd",   "vdd",   source_w, 5, note="2 uA")
    cell.mos("MA14", "n",  "vcmn",  "vcmn",  "vss",   "vss",   *UNIT["control_n"], note="one control unit")
    cell.mos("MA15", "pl", "vcmp",  "vcmp",  "vdd",   "vdd",   *UNIT["control_p"], note="one control unit")
    cell.mos("MA16", "n",  "vcmp",  "ibias", "vss",   "vss",   sink_w, 5, note="2 uA")
    return cell


if __name__ == "__main__":
    main(build)
