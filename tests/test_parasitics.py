# ---------------------------------------------------------------------------
# test_parasitics.py : known answers for the A/B top-plate parasitics
# ---------------------------------------------------------------------------

import pytest

from esphal.measure import RecordError
from esphal.parasitics import farads, halving_mismatch, main

# A's top plate: 10 fF to vss, 2 fF to bp, 40 fF to its own bottom plate
# (left out); B's: 13 fF to vss and 2 fF to ap, so B - A = +3 fF.
NETLIST = """\
* integrator, extracted by Magic
.subckt integrator ap bp an bn vss
X0 ap ap_bottom cap_cmim l=15.8u w=15.8u
Cw0 ap vss 10e-15
Cw1 ap bp 2f
Cw2 ap_bottom ap 4e-14
Cw3 bp vss 13e-15
Cw4 bp bp_bottom 38e-15
Cw5 an vss 8.5e-15
Cw6 bn vss 6.5e-15
Cw7 an an_bottom 1e-14
Cw8 bn bn_bottom 1e-14
.ends
"""


def test_known_difference():
    result = halving_mismatch(NETLIST)
    a, b, difference = result["p"]
    assert a == pytest.approx(12.0)
    assert b == pytest.approx(15.0)
    assert difference == pytest.approx(3.0)


def test_sign_follows_the_larger_plate():
    assert halving_mismatch(NETLIST)["n"][2] == pytest.approx(-2.0)


def test_units():
    assert farads("2f") == pytest.approx(2e-15)
    assert farads("0.5p") == pytest.approx(5e-13)
    assert farads("3e-15") == pytest.approx(3e-15)


def test_worst_half_printed_both_orders(tmp_path, capsys):
    path = tmp_path / "integrator.spice"
    for netlist, worst in ((NETLIST, "3.000"), (NETLIST.replace("13e-15", "11e-15"), "2.000")):
        path.write_text(netlist)
        main(["parasitics", str(path)])
        assert f"ab_mismatch_ff = {worst}" in capsys.readouterr().out


@pytest.mark.parametrize("broken", [
    NETLIST.replace("Cw3 bp vss 13e-15", "Cw3 bp vss thirteen"),
    NETLIST.replace("Cw3 bp vss 13e-15", "Cw3 bp"),
    "\n".join(line for line in NETLIST.splitlines() if " bn" not in line),
    "* integrator, extracted by Magic\n.subckt integrator\n.ends\n",
])
def test_garbled_or_missing_fails(broken):
    with pytest.raises(RecordError):
        halving_mismatch(broken)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        main(["parasitics", str(tmp_path / "none.spice")])
