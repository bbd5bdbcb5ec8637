# ------------------------------------------------------------------
# model_params.py   Channel model parameters from the block runs
# ------------------------------------------------------------------
"""Reads what the model bench's block decks wrote in a run folder (gain.txt, noise.txt, caps.txt,
compnoise.txt and decisions.txt), writes params.txt for the Verilator model and prints the parameters as figures.

Charges are referred to the summed input in LSB of 6.25 mV. One LSB puts 3.125 mV on each side of the four
memory cells that are read together (C_bf per side), and every other node capacitance only divides the node
voltage that this charge gives.
"""

import math
import os
import sys

import numpy as np

from waveforms import BadInput

LSB_V = 6.25e-3
CODES = 8
GAIN_COLUMNS = ["code", "rd3", "rd4", "rd5", "rd6", "qr2", "qr3", "cd3", "cd4", "cq2", "cq3"]
LONG_CODE = 3                     # the one code run on to conversion 6
CELLS_READ = 4
CDAC_UNITS = 127.5                # sum of the bit capacitors, in units
BIT_UNITS = [1, 1, 2, 4, 8, 16, 32, 64]
WIRE_F = 20e-15                   # node wire estimate a side, as in the channel top
OUTPUT_TOTAL_F = 397e-15          # conveyor output node with the written pairs, as in the loop-noise bench
FS = 16e6
BAND = (2.0e6, 3.3333e6)

# comparator transient: inputs of the eight instances, in volts
COMPARATOR_INPUTS = [1e-3, -1e-3, 100e-6, -100e-6, 10e-6, -10e-6, 1e-6, -1e-6]
AVAILABLE_S = 5.2083e-9 / 2       # high half of the comparator clock
INTEGRATION_DROP_V = 0.4          # input-pair drains' fall that ends integration


# ------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------

def read_values(path, names):
    """{name: value} from lines 'name = value'."""
    values = {}
    try:
        with open(path) as stream:
            for line in stream:
                fields = line.split()
                if len(fields) == 3 and fields[1] == "=":
                    try:
                        values[fields[0]] = float(fields[2])
                    except ValueError:
                        raise BadInput(f"{path}: {fields[0]} is not a number") from None
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if missing := [name for name in names if name not in values]:
        raise BadInput(f"{path} lacks {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in names):
        raise BadInput(f"{path} holds a value that is not finite")
    return values


def read_gain_table(path):
    """{code: {column: value}} from gain.txt, one row for each trim code."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if header != GAIN_COLUMNS:
        raise BadInput(f"{path} does not start with the header '{' '.join(GAIN_COLUMNS)}'")
    table = {}
    for row in rows:
        if len(row) != len(GAIN_COLUMNS):
            raise BadInput(f"{path} has a row of the wrong length")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise BadInput(f"{path} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BadInput(f"{path} holds a value that is not finite")
        table[int(values[0])] = dict(zip(GAIN_COLUMNS, values))
    if sorted(table) != list(range(CODES)):
        raise BadInput(f"{path} does not hold exactly the codes 0 to {CODES - 1}")
    return table


# ------------------------------------------------------------------
# Charge amplifier
# ------------------------------------------------------------------

def gain_parameters(table):
    """Charge gain per code (a1 path), a2 over a1, carry-over and the worst common-mode gain.

    With Q the step's node charge and d_k = rd_k - rd3, d4 = G1 Q, d5 = Q (G1 c - G2) and d6 = c d5.
    """
    gains, common = [], []
    for code in range(CODES):
        row = table[code]
        charge = row["qr3"] - row["qr2"]
        common_charge = row["cq3"] - row["cq2"]
        if abs(charge) < 1e-18 or abs(common_charge) < 1e-18:
            raise BadInput(f"the residue step put no charge on the node at code {code}")
        gains.append((row["rd4"] - row["rd3"]) / charge)
        common.append((row["cd4"] - row["cd3"]) / common_charge)
    row = table[LONG_CODE]
    charge = row["qr3"] - row["qr2"]
    fifth = row["rd5"] - row["rd3"]
    sixth = row["rd6"] - row["rd3"]
    if abs(fifth) < 1e-3 * abs(charge):
        raise BadInput(f"code {LONG_CODE} returned nothing through a2 in conversion 5")
    carry = sixth / fifth
    first = gains[LONG_CODE]
    second = first * carry - fifth / charge
    return {
        "gain": gains,
        "ratio": second / first,
        "carry": carry,
        "cm_gain": max(common, key=abs),
    }


def cm_pole_radius(gain):
    """Largest pole radius of the node's common mode, cm(n) = x(n) - g (cm(n-1) + cm(n-2)), since the
    residue memory returns common-mode charge on both paths with the same sign."""
    return float(max(abs(np.roots([1.0, gain, gain]))))


# ------------------------------------------------------------------
# Capacitances and kT/C
# ------------------------------------------------------------------

def node_parameters(caps):
    """C_bf, the node's parasitic part and the node voltage of one LSB at each decision (bit 0 first)."""
    if min(caps[name] for name in ("c_cell", "c_unit", "c_cdac", "c_res", "c_comp")) <= 0:
        raise BadInput("a capacitance is zero or negative")
    bf = CELLS_READ * caps["c_cell"]
    parasitic = caps["c_cdac"] + caps["c_comp"] + WIRE_F
    start = bf + caps["c_res"] + parasitic
    node_lsb = []
    for bit in range(CODES):
        connected = sum(BIT_UNITS[bit + 1:])
        # a floating bit capacitor counts twice on each side for the difference
        node_lsb.append(LSB_V * bf / (start + 2 * caps["c_unit"] * connected))
    return {"bf": bf, "parasitic": parasitic, "node_lsb_v": node_lsb}


def shaped_share():
    """In-band share of white noise through -z^-1 + z^-2, whose power gain is 2 - 2 cos(2 pi f / fs)."""
    low, high = BAND
    return (2 / FS) * (2 * (high - low) - (FS / math.pi) * (math.sin(2 * math.pi * high / FS)
                                                            - math.sin(2 * math.pi * low / FS)))


def flat_share():
    return 2 * (BAND[1] - BAND[0]) / FS


def noise_parameters(kt, a1_var, caps, node):
    """Per-conversion noise of each source in LSB rms, and the loop filter's in-band estimate in V."""
    if kt <= 0 or a1_var < 0:
        raise BadInput("kT or the a1 noise variance is not positive")
    bf = node["bf"]
    residue_cap = caps["c_res"] / 2
    conveyor = 2 * residue_cap * math.sqrt(a1_var) / 2 / bf
    output_reset = 2 * math.sqrt(kt * residue_cap ** 2 / OUTPUT_TOTAL_F / 2) / bf
    write = 2 * math.sqrt(kt * residue_cap / 2) / bf
    return {
        "sampler_lsb": math.sqrt(2 * kt / bf) / LSB_V,
        "cdac_lsb": math.sqrt(4 * kt * CDAC_UNITS * caps["c_unit"]) / bf / LSB_V,
        "reset_lsb": math.sqrt(2 * kt * node["parasitic"]) / bf / LSB_V,
        "residue_lsb": math.hypot(conveyor, output_reset) / LSB_V,
        "write_lsb": write / LSB_V,
        "loop_inband_v": math.sqrt((conveyor ** 2 + output_reset ** 2) * shaped_share()
                                   + 2 * write ** 2 * flat_share()),
    }


# ------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------

def crossing(time, signal, level, rising):
    sign = 1 if rising else -1
    above = sign * (signal - level) > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(index):
        return None
    i = index[0]
    return time[i] + (level - signal[i]) / (signal[i + 1] - signal[i]) * (time[i + 1] - time[i])


def comparator_parameters(data):
    """Offset, undecided window, regeneration time constant and integration time of the comparator."""
    time = data["time"]
    half = float(np.median(data["v(vdd)"])) / 2
    start = crossing(time, data["v(clk)"], half, True)
    if start is None:
        raise BadInput("the comparator clock never rises")
    decided = []
    for k, vin in enumerate(COMPARATOR_INPUTS):
        rises = {name: crossing(time, data[f"v({name}{k})"], half, True) for name in ("dp", "dn")}
        rises = {name: instant for name, instant in rises.items() if instant is not None and instant > start}
        if rises:
            winner = min(rises, key=rises.get)
            decided.append((vin, winner == "dp", rises[winner] - start))
    if len(decided) < 4:
        raise BadInput("fewer than four comparator instances decided")

    # trip point between the largest input that went low and the smallest that went high
    low = [vin for vin, high, _ in decided if not high]
    high = [vin for vin, high, _ in decided if high]
    if not low or not high or max(low) > min(high):
        raise BadInput("the comparator's decisions do not change sign once with the input")
    offset = -(max(low) + min(high)) / 2

    # regeneration: t = a - tau ln|v|, fitted over the instances that decided the right way
    fitted = [(math.log(abs(vin)), delay) for vin, high, delay in decided if high == (vin > 0)]
    slope, intercept = np.polyfit([x for x, _ in fitted], [y for _, y in fitted], 1)
    tau = -slope
    if tau <= 0:
        raise BadInput("the decision time does not grow as the input falls")
    window = 2 * math.exp((intercept - AVAILABLE_S) / tau)

    drains = (data["v(xc0.xp)"] + data["v(xc0.xn)"]) / 2
    end = crossing(time, drains, drains[0] - INTEGRATION_DROP_V, False)
    if end is None or end <= start:
        raise BadInput("the input pair's drains never fall by the integration drop")
    return {"offset_v": offset + 0.0, "window_v": window, "tau_s": float(tau), "integration_s": end - start}


# ------------------------------------------------------------------
# Whole set
# ------------------------------------------------------------------

def parameters(table, noise, caps, decisions):
    gain = gain_parameters(table)
    node = node_parameters(caps)
    terms = noise_parameters(caps["kt"], noise["a1_var"], caps, node)
    comparator = comparator_parameters(decisions)
    if caps["comp_density"] <= 0:
        raise BadInput("the comparator's noise density is not positive")
    comp_noise = math.sqrt(caps["comp_density"] / (2 * comparator["integration_s"]))
    model = {f"gain{code}": value for code, value in enumerate(gain["gain"])}
    model.update(ratio=gain["ratio"], carry=gain["carry"], cm_gain=gain["cm_gain"])
    model.update({name: terms[name] for name in ("sampler_lsb", "cdac_lsb", "reset_lsb", "residue_lsb",
                                                  "write_lsb")})
    model.update(comp_noise_v=comp_noise, comp_offset_v=comparator["offset_v"], comp_window_v=comparator["window_v"])
    model.update({f"node_lsb_v{bit}": value for bit, value in enumerate(node["node_lsb_v"])})
    figures = {f"gain_code{code}": value for code, value in enumerate(gain["gain"])}
    figures.update(
        residue_ratio=gain["ratio"],
        carry_pct=100 * gain["carry"],
        cm_gain=gain["cm_gain"],
        cm_pole_radius=cm_pole_radius(gain["cm_gain"]),
        c_bf_ff=node["bf"] * 1e15,
        node_lsb_first_mv=node["node_lsb_v"][7] * 1e3,
        node_lsb_last_mv=node["node_lsb_v"][0] * 1e3,
        temperature_c=caps["kt"] / 1.380649e-23 - 273.15,
        loop_noise_estimate_uv=terms["loop_inband_v"] * 1e6,
        comp_noise_estimate_uv=comp_noise * 1e6,
        comp_offset_uv=comparator["offset_v"] * 1e6,
        comp_window_v=comparator["window_v"],
        comp_tau_ps=comparator["tau_s"] * 1e12,
        comp_integration_ps=comparator["integration_s"] * 1e12,
    )
    return model, figures


def read_decisions(path):
    names = ["time", "v(clk)", "v(vdd)", "v(xc0.xp)", "v(xc0.xn)"]
    names += [f"v({side}{k})" for k in range(len(COMPARATOR_INPUTS)) for side in ("dp", "dn")]
    from waveforms import read
    return read(path, names)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        model, figures = parameters(
            read_gain_table(os.path.join(folder, "gain.txt")),
            read_values(os.path.join(folder, "noise.txt"), ["a1_var"]),
            read_values(os.path.join(folder, "caps.txt"), ["c_cell", "c_unit", "c_cdac", "c_res", "c_comp"])
            | read_values(os.path.join(folder, "compnoise.txt"), ["kt", "comp_density"]),
            read_decisions(os.path.join(folder, "decisions.txt")))
    except BadInput as error:
        print(f"model_params.py: {error}", file=sys.stderr)
        return 2
    with open(os.path.join(folder, "params.txt"), "w") as stream:
        for name, value in model.items():
            stream.write(f"{name} {value:.9g}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
