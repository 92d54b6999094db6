"""Tests of the benches' node guesses"""

import pytest

from scripts import frontend_guess

CASES = "tests/cases/frontend_guess"


def run(tmp_path, *options, table=f"{CASES}/table.csv"):
    output = tmp_path / "guess.inc"
    frontend_guess.main([str(output), "--table", table, "--core", f"{CASES}/core.spice",
                         "--bias", f"{CASES}/bias.spice", *options])
    return output.read_text().splitlines()


def test_instance_prefix_and_ports(tmp_path):
    lines = run(tmp_path, "--instance", "xfe", "--port", "vbp=vbp_fe")
    assert "v(xfe.vgn)={cold ? 1.503 : hot ? 1.039 : 1.327}" in lines[6]
    assert any("v(vbp_fe)={cold ? vdd - 0.899 : hot ? vdd - 0.748 : vdd - 0.833}" in line for line in lines)
    assert not any("v1" in line for line in lines)


def test_thermal_nodes_of_every_npn(tmp_path):
    lines = run(tmp_path, "--instance", "xa.xfe", "--instance", "xb.xfe", "--thermal-only")
    thermals = [line.split()[-1] for line in lines if line.startswith((".nodeset", "+"))]
    assert thermals == [
        "v(xa.xfe.xcore.xq1-1.t)=0", "v(xa.xfe.xcore.xq8-1.t)=0", "v(xa.xfe.xbias.xqba.t)=0",
        "v(xb.xfe.xcore.xq1-1.t)=0", "v(xb.xfe.xcore.xq8-1.t)=0", "v(xb.xfe.xbias.xqba.t)=0",
    ]


def test_integrator_and_alias(tmp_path):
    lines = run(tmp_path, "--instance", "", "--integrator", "--alias", "sense=vgn")
    assert any(line.endswith("v(v1)={cold ? 1.371 : hot ? 0.957 : 1.222}") for line in lines)
    assert any(line.endswith("v(sense)={cold ? 1.503 : hot ? 1.039 : 1.327}") for line in lines)
    assert any(line.endswith("v(vgn)={cold ? 1.503 : hot ? 1.039 : 1.327}") for line in lines)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        run(tmp_path, "--instance", "", table=f"{CASES}/absent.csv")


def test_garbled_row_fails(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text("group,net,cold,typical,hot\nfrontend,vgn,1.5,oops,1.0\n")
    with pytest.raises(frontend_guess.GuessError):
        run(tmp_path, "--instance", "", table=str(table))


def test_unknown_alias_fails(tmp_path):
    with pytest.raises(frontend_guess.GuessError):
        run(tmp_path, "--instance", "", "--alias", "sense=nowhere")
