import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import netlist_to_spice as n2s  # noqa: E402

NETLIST = ROOT / "build" / "thz_wake.v"
SUBCIRCUIT = ROOT / "build" / "thz_wake.sp"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Isolated output, switched-domain input
ISOLATED = {"en": "en_seq", "rst": "rst_seq", "ready": "ready_seq"}
AND2 = "sg13g2_and2_1"
AND2_INPUTS = ("A", "B")
AND2_OUTPUT = "X"
INVERTER = "sg13g2_inv_1"


def isolation_faults(text):
    """Every way in which the gate netlist lets a switched-domain signal reach more than its own and2."""
    module = n2s.parse_module(text)
    ranges = module["ranges"]
    alias = {n2s.bit_name(left, ranges): n2s.bit_name(right, ranges) for left, right in module["assigns"]}

    def resolve(net):
        if net is None:
            return None
        name = n2s.bit_name(net, ranges)
        while name in alias:
            name = alias[name]
        return name

    faults = []
    switched = set(ISOLATED.values())
    for port in switched:
        if module["directions"].get(port) != "input":
            faults.append(f"{port} is not an input of {module['name']}")
    for left in alias:
        if resolve((left, None)) in switched:
            faults.append(f"{left} is assigned from the switched domain")

    awake = {resolve(connections.get("Y")) for cell, _, connections in module["instances"]
             if cell == INVERTER and resolve(connections.get("A")) == "pd"}

    # Each isolated output from one and2 on awake and its own switched signal
    isolators = set()
    for output, source in ISOLATED.items():
        cells = [(cell, instance, connections) for cell, instance, connections in module["instances"]
                 if output in {resolve(net) for net in connections.values()}]
        if len(cells) != 1:
            faults.append(f"{output} reaches {len(cells)} cells, not one and2")
            continue
        cell, instance, connections = cells[0]
        if cell != AND2 or resolve(connections.get(AND2_OUTPUT)) != output:
            faults.append(f"{output} comes from {cell} {instance}, not from an and2")
            continue
        inputs = sorted(str(resolve(connections.get(pin))) for pin in AND2_INPUTS)
        if source not in inputs or not awake & set(inputs):
            faults.append(f"{instance} takes {' and '.join(inputs)}, not awake (~pd) and {source}")
            continue
        isolators.add((instance, source))

    # No switched-domain signal anywhere else
    for cell, instance, connections in module["instances"]:
        for pin, net in connections.items():
            name = resolve(net)
            if name in switched and not (pin in AND2_INPUTS and (instance, name) in isolators):
                faults.append(f"{name} reaches pin {pin} of {cell} {instance}")
    return faults


# THE BUILT NETLIST

def test_built_netlist_isolates_the_switched_domain():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make logic"
    assert isolation_faults(NETLIST.read_text()) == []


def subcircuit_isolators(text, cell_pins):
    """Isolated output: (A, B) nodes of its and2 in the SPICE subcircuit, by the kit's pin order."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or fields[-1] != AND2:
            continue
        pins = dict(zip(cell_pins[AND2], fields[1:-1]))
        found[pins[AND2_OUTPUT]] = (pins["A"], pins["B"])
    return found


def test_simulated_subcircuit_keeps_the_isolation():
    assert SUBCIRCUIT.is_file(), f"{SUBCIRCUIT} is missing: run make logic"
    cell_pins = n2s.read_cell_pins(KIT_CELLS.read_text())
    found = subcircuit_isolators(SUBCIRCUIT.read_text(), cell_pins)
    assert found == {output: ("awake", source) for output, source in ISOLATED.items()}


# KNOWN NETLISTS

GOOD = """\
module thz_wake(clk, pd, en_seq, rst_seq, ready_seq, clk_seq, rstn_seq, en, rst, ready);
  input clk;
  input pd;
  input en_seq;
  input rst_seq;
  input ready_seq;
  output clk_seq;
  output rstn_seq;
  output en;
  output rst;
  output ready;
  wire awake;
  wire [1:0] sync;
  sg13g2_inv_1 _0_ (.A(pd), .Y(awake));
  sg13g2_dfrbpq_1 _1_ (.CLK(clk_seq), .D(awake), .Q(sync[0]), .RESET_B(awake));
  sg13g2_dfrbpq_1 _2_ (.CLK(clk_seq), .D(sync[0]), .Q(rstn_seq), .RESET_B(awake));
  sg13g2_or2_1 clock_gate (.A(pd), .B(clk), .X(clk_seq));
  sg13g2_and2_1 isolate_en (.A(awake), .B(en_seq), .X(en));
  sg13g2_and2_1 isolate_ready (.A(awake), .B(ready_seq), .X(ready));
  sg13g2_and2_1 isolate_rst (.A(awake), .B(rst_seq), .X(rst));
endmodule
"""

# What synthesis makes of an isolation AND written in RTL
NOR2B = GOOD.replace(
    "sg13g2_and2_1 isolate_rst (.A(awake), .B(rst_seq), .X(rst));",
    "sg13g2_nor2b_1 _3_ (.A(pd), .B_N(rst_seq), .Y(rst));")

BROKEN = {
    "nor2b isolation": NOR2B,
    "enable from pd": GOOD.replace(".A(awake), .B(en_seq)", ".A(pd), .B(en_seq)"),
    "enable from the clock": GOOD.replace(".A(awake), .B(ready_seq)", ".A(clk), .B(ready_seq)"),
    "switched input on both pins": GOOD.replace(".A(awake), .B(rst_seq)", ".A(rst_seq), .B(rst_seq)"),
    "inputs crossed": GOOD.replace(".B(en_seq), .X(en)", ".B(rst_seq), .X(en)"),
    "switched input on a flop": GOOD.replace(".D(sync[0])", ".D(ready_seq)"),
    "switched input buffered": GOOD.replace(
        ".B(en_seq), .X(en)", ".B(en_buffered), .X(en)").replace(
        "  wire awake;", "  wire awake;\n  wire en_buffered;\n"
        "  sg13g2_buf_1 _9_ (.A(en_seq), .X(en_buffered));"),
    "switched input fanned out": GOOD.replace(
        "  wire awake;", "  wire awake;\n  wire spare;\n  sg13g2_inv_1 _9_ (.A(ready_seq), .Y(spare));"),
    "output straight from the switched domain": GOOD.replace(
        "  sg13g2_and2_1 isolate_rst (.A(awake), .B(rst_seq), .X(rst));", "  assign rst = rst_seq;"),
    "awake not from pd": GOOD.replace("sg13g2_inv_1 _0_ (.A(pd), .Y(awake));",
                                      "sg13g2_buf_1 _0_ (.A(pd), .X(awake));"),
}


def test_known_good_netlist_passes():
    assert isolation_faults(GOOD) == []


def test_either_input_order_passes():
    swapped = GOOD.replace(".A(awake), .B(en_seq)", ".A(en_seq), .B(awake)")
    assert isolation_faults(swapped) == []


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_isolation_fails(case):
    assert isolation_faults(BROKEN[case]) != []


def test_garbled_netlist_fails():
    with pytest.raises(n2s.NetlistError):
        isolation_faults(GOOD[: GOOD.index("endmodule")])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        isolation_faults((tmp_path / "thz_wake.v").read_text())


def test_nor2b_subcircuit_is_refused():
    cell_pins = {AND2: ["X", "A", "B", "VDD", "VSS"]}
    first_cut = "X_1_ rst pd rst_seq vddd vss sg13g2_nor2b_1\nXisolate_en en awake en_seq vddd vss sg13g2_and2_1\n"
    found = subcircuit_isolators(first_cut, cell_pins)
    assert found == {"en": ("awake", "en_seq")}
    assert found != {output: ("awake", source) for output, source in ISOLATED.items()}
