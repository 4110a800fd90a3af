import numpy as np
import pytest

from twiga import model, rfnet

OMEGA = 2 * np.pi * model.BAND


def close(actual, expected, rel=1e-9, abs_tol=1e-12):
    np.testing.assert_allclose(actual, expected, rtol=rel, atol=abs_tol)


def fundamental(samples):
    return 2 * abs(np.fft.rfft(samples)[1]) / samples.size


# compression

def test_cubic_terms_of_a_known_polynomial():
    v = np.linspace(-0.06, 0.06, 61)
    i = 1e-3 + 0.02 * v + 0.05 * v ** 2 - 0.4 * v ** 3 + 2.0 * v ** 4
    a1, a3 = model.cubic_terms(v, i)
    close([a1, a3], [0.02, -0.4], rel=1e-6)


def test_cubic_terms_need_a_sweep_around_the_bias():
    with pytest.raises(model.ModelError, match="straddle"):
        model.cubic_terms(np.linspace(0.0, 0.1, 11), np.linspace(0.0, 1.0, 11))


def test_cubic_1db_of_a_known_cubic():
    # y = 10 x - 2 x^3: x_1dB = sqrt(0.145 * 10 / 2) = 0.8515 in amplitude
    a1, a3 = 10.0, -2.0
    x = rfnet.cubic_1db(a1, a3)
    close(x, np.sqrt(0.145 * 5), rel=1e-12)

    phase = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    drive = x * np.sin(phase)
    loss_db = 20 * np.log10(fundamental(a1 * drive + a3 * drive ** 3) / (a1 * x))
    close(loss_db, -1.0, abs_tol=0.01)

    # twice the cubic term gives 3 dB less drive
    close(rfnet.cubic_1db(a1, 2 * a3), x / np.sqrt(2), rel=1e-12)


def test_expansive_cubic_does_not_compress():
    assert rfnet.cubic_1db(10.0, 2.0) == np.inf
    assert rfnet.cubic_1db(-10.0, -2.0) == np.inf


def test_limiter_1db_against_a_clipped_sine():
    drive = rfnet.limiter_1db()
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    clipped = np.clip(drive * np.sin(phase), -1, 1)
    close(20 * np.log10(fundamental(clipped) / drive), -1.0, abs_tol=1e-3)
    assert 1.2 < drive < 1.4


def test_available_power():
    # 0.2 V open-circuit amplitude behind 50 ohm: 0.2^2 / 400 = 0.1 mW
    close(rfnet.available_dbm(0.2), -10.0, abs_tol=1e-12)
    close(rfnet.available_dbm(0.4) - rfnet.available_dbm(0.2), 20 * np.log10(2))


def test_rollett_k_of_an_attenuator():
    # 6 dB pad: S11 = S22 = 0, S21 = S12 = 0.5012, so K = (1 + |S21|^4) / (2 |S21|^2)
    s21 = 10 ** (-6 / 20)
    s = np.array([[[0, s21], [s21, 0]]], dtype=complex)
    close(rfnet.rollett_k(s), [(1 + s21 ** 4) / (2 * s21 ** 2)], rel=1e-9)


# the stage from measured parts

def admittance(y):
    y = np.broadcast_to(np.asarray(y, dtype=complex), model.BAND.shape).copy()
    return dict(y11=y, series=y, shunt=np.zeros_like(y))


def device(**values):
    base = {name: 0.0 for name in model.MOS_VALUES}
    base.update(values)
    return base


def resistive_stage(gm, rd):
    """Plain common-source stage: M1 into an ideal cascode and RD, every other part negligible."""
    tiny = 1e-15
    passive = {name: admittance(tiny) for name, *_ in model.PASSIVES}
    passive["rd"] = admittance(1 / rd)
    passive["coil"] = admittance(1 / (1j * OMEGA * 1e-12))
    passive["rbank"] = admittance(1e-6)
    params = dict(m1_ng=1, cason_ng=1, cas0_ng=0, cas1_ng=0, cas2_ng=0)
    cascode = {kind: device(gds=1e-12) for kind in ("lon", "don", "loff", "doff", "dum")}
    cascode["lon"].update(gm=1e4, vdss=0.1)
    op = dict(v_vdd=1.2, v_out=0.8, v_x=0.3)
    return model.Parts(op=op, m1=device(gm=gm, a1=gm, a3=-gm), cascode=cascode, junction={}, wiring=[],
                       passive=passive, params=params, temp_k=300.0)


def node_ratio(ckt, numerator, denominator):
    y = ckt.nodal_matrix([model.F_CENTER], extra=[("a", "0", 50.0)])[0]
    drive = np.zeros(len(ckt.nodes), dtype=complex)
    drive[ckt.nodes["a"]] = 1 / 50
    v = np.linalg.solve(y, drive)
    return v[ckt.nodes[numerator]] / v[ckt.nodes[denominator]]


def test_resistive_load_gain_is_gm_rd():
    ckt = model.circuit(resistive_stage(0.02, 500.0), 3)
    close(node_ratio(ckt, "out", "g"), -10.0, rel=1e-6)

    doubled = model.circuit(resistive_stage(0.04, 500.0), 3)
    close(node_ratio(doubled, "out", "g"), -20.0, rel=1e-6)


def test_compression_of_the_known_cubic_through_the_stage():
    parts = resistive_stage(0.02, 500.0)
    ckt = model.circuit(parts, 3)
    to_gate = abs(ckt.voltage_gain(model.F_CENTER, "a", "g")[0]) / 2
    found = model.compression(parts, 3, ckt)
    close(found["cubic_dbm"], rfnet.available_dbm(np.sqrt(0.145) / to_gate), rel=1e-9)
    assert found["p1db_dbm"] <= found["cubic_dbm"]


def test_steering_counts():
    params = dict(cason_ng=22, cas0_ng=18, cas1_ng=13, cas2_ng=7)
    assert model.fingers(params, 3) == dict(lon=60, loff=0, don=0, doff=38, dum=2)
    assert model.fingers(params, 2) == dict(lon=42, loff=18, don=18, doff=20, dum=2)
    assert model.fingers(params, 0) == dict(lon=22, loff=38, don=38, doff=0, dum=2)


# extracted netlist

CORE = """* core
.subckt twiga_core G OUT VCAS GL2 GL1 GL0 GD2 GD1 GD0 B2 B1 B0 VDD VSS
X0 VSS G x VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 x VCAS OUT VSS sg13_lv_nmos ad=0.2261p pd=1.57u as=0.2261p ps=1.57u w=1.19u l=0.13u pre_layout=0
X2 OUT G cap_cmim l=2.53u w=2.53u
Cw0 G OUT 5.6776e-16
Cw1 VSS x 1.5e-14
.ends
"""


def test_read_core():
    wiring, terminals, layout = model.read_core(CORE, {})
    assert layout == 0
    close([c for *_, c in wiring], [5.6776e-16, 1.5e-14])
    expected = [("out", 1.19e-6, 0.13e-6, 1, 0.2261e-12, 1.57e-6),
                ("x", 1.19e-6, 0.13e-6, 1, 0.2261e-12, 1.57e-6),
                ("x", 4e-6, 0.13e-6, 1, 0.76e-12, 4.38e-6)]
    found = sorted(terminals)
    assert [t[0] for t in found] == [t[0] for t in expected]
    close([t[1:] for t in found], [t[1:] for t in expected], rel=1e-9)


def test_read_core_rejects_mixed_or_missing_devices():
    with pytest.raises(model.ModelError, match="pre_layout"):
        model.read_core(CORE.replace("pre_layout=0\nX2", "pre_layout=1\nX2"), {})
    with pytest.raises(model.ModelError, match="twiga_core"):
        model.read_core("* nothing here\n", {})
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_core(CORE.replace("w=4u", "w=four"), {})


# simulator output

def test_echoed_values():
    log = "gain = 1.5\nnoise = 2e-3\n"
    assert model.echoed(log, ["gain", "noise"], "test") == dict(gain=1.5, noise=2e-3)


@pytest.mark.parametrize("log, match", [("gain = 1.5\n", "no value"),
                                        ("gain = 1.5\nnoise = nan\n", "not finite"),
                                        ("gain = 1.5\nnoise = 2,3\n", "not a number")])
def test_echoed_missing_or_garbled_raises(log, match):
    with pytest.raises(model.ModelError, match=match):
        model.echoed(log, ["gain", "noise"], "test")


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency yr yi\n 1e9 1.0 2.0\n 2e9 3.0 4.0\n")
    freqs, table = model.read_table(path, ["yr", "yi"])
    close(freqs, [1e9, 2e9])
    close(table["yi"], [2.0, 4.0])


@pytest.mark.parametrize("text, match", [(None, "wrote no"),
                                         (" frequency yr\n 1e9 1.0\n", "header"),
                                         (" frequency yr yi\n 1e9 1.0 x\n", "parse"),
                                         (" frequency yr yi\n 1e9 1.0\n", "garbled"),
                                         (" frequency yr yi\n", "garbled")])
def test_read_table_missing_or_garbled_raises(tmp_path, text, match):
    path = tmp_path / "t.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(model.ModelError, match=match):
        model.read_table(path, ["yr", "yi"])


def test_run_outside_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(model.ModelError, match="SPICE_USERINIT_DIR"):
        model.run_deck("* empty\n.end\n", tmp_path, "empty")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1


def test_failing_deck_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model.run_deck("broken deck\nr1 a 0 nonsense\n.control\nop\n.endc\n.end\n", tmp_path, "broken")
