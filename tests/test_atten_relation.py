"""Tests of the derived attenuator relation (orca/atten_relation.py): the network
with a known answer, the series gate bias map and its extraction, and inputs that
must fail."""

import numpy as np
import pytest

from orca import atten_relation as rel


def test_t_network_bare_divider():
    # no shunt, series devices fully on: the source and load divider
    h = rel.t_network(1e9, 1e9, 0.0, 50.0, 50.0)
    assert abs(h - 0.5) < 1e-6
    h = rel.t_network(1e9, 1e9, 0.0, 75.0, 25.0)
    assert abs(h - 0.25) < 1e-6


def test_t_network_off_and_shunt():
    assert abs(rel.t_network(0.0, 0.0, 0.01, 50.0, 50.0)) < 1e-12
    # a shunt of 50 ohm at MID with ideal series devices: 50 || 50 against 50
    h = rel.t_network(1e9, 1e9, 1 / 50.0, 50.0, 50.0)
    assert abs(h - 1 / 3) < 1e-6


def test_gate_offset_map():
    vc = np.array([0.2, 0.3, 0.65, 1.0, 1.2])
    dv = rel.gate_offset(vc, 0.2, 0.3, 1.0)
    assert np.allclose(dv, [0.2, 0.2, 0.1, 0.0, 0.0])
    assert np.allclose(rel.gate_offset(vc, 0.0, 0.0, 0.0), 0.0)
    with pytest.raises(ValueError):
        rel.gate_offset(vc, 0.1, 0.8, 0.5)


@pytest.mark.parametrize("dv0, vc1, vce", [(0.19, 0.34, 0.97), (0.09, 0.26, 0.52)])
def test_extract_gate_map_known(dv0, vc1, vce):
    vc = np.linspace(0.22, 1.1, 15)
    vg = vc + rel.gate_offset(vc, dv0, vc1, vce)
    got = rel.extract_gate_map(vc, vg)
    assert abs(got[0] - dv0) < 1e-9
    assert abs(got[1] - vc1) < 2e-3 and abs(got[2] - vce) < 2e-3


def test_extract_gate_map_order_and_zero():
    vc = np.linspace(0.22, 1.1, 15)
    vg = vc + rel.gate_offset(vc, 0.15, 0.3, 0.8)
    a = rel.extract_gate_map(vc, vg)
    b = rel.extract_gate_map(vc[::-1], vg[::-1])
    assert np.allclose(a, b)
    assert rel.extract_gate_map(vc, vc) == (0.0, 0.0, 0.0)


def test_extract_gate_map_garbled():
    vc = np.linspace(0.22, 1.1, 15)
    with pytest.raises(ValueError):
        rel.extract_gate_map(vc, vc[:-1])
    bad = vc + 0.1
    bad[3] = np.nan
    with pytest.raises(ValueError):
        rel.extract_gate_map(vc, bad)
    # an offset that grows with VC is not this bias network
    with pytest.raises(ValueError):
        rel.extract_gate_map(vc, vc + 0.05 + 0.2 * (vc - 0.22))


def test_transfer_gate_map_raises_the_gate():
    p = dict(vrf=0.0, beta_s1=0.1, vt_s1=0.5, beta_s2=0.1, vt_s2=0.5, beta_h=0.02,
             vt_h=0.3, rp1=2700.0, rp2=2700.0, rh=2e4, zs=50.0, zl=60.0)
    vc = np.array([0.4])
    vs = np.array([0.9])
    h0 = abs(rel.transfer(vc, vs, p))[0]
    p["gate"] = (0.2, 0.3, 1.0)
    h1 = abs(rel.transfer(vc, vs, p))[0]
    assert h1 > 2 * h0  # below threshold on VC, 0.14 V above it with the offset


def test_loss_db():
    # Pav = 1^2 / (8 x 50) = 2.5 mW; 0.5 V into 50 ohm gives 2.5 mW: 0 dB
    assert abs(rel.loss_db(0.5, 1.0, 50.0, 50.0)) < 1e-9
    assert abs(rel.loss_db(0.25, 1.0, 50.0, 50.0) - 6.0206) < 1e-3
    with pytest.raises(ValueError):
        rel.loss_db(0.5, 1.0, 0.0, 50.0)
