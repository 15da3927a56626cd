import pytest

from tabard.probes import find_device, labels

SCHEMATIC = """.subckt lna_core rf_in y vss
xmcg y vb_cg rf_in vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.25
xmsrc rf_in vg_src sdeg vss sky130_fd_pr__nfet_01v8 w=64 l=0.5
.ends lna_core
.subckt other a b
xmcg y vb_cg rf_in vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""
EXTRACTED = """.subckt lna_core rf_in y vss
X0 d vb_cas z vss sky130_fd_pr__nfet_01v8 ad=0.66 w=4 l=0.15
X3 vss gcs d vss sky130_fd_pr__nfet_01v8 ad=0.66 w=4 l=0.15
X4 y vb_cg rf_in vss
+ sky130_fd_pr__nfet_01v8_lvt ad=0.66 w=4 l=0.25
.ends
"""


def test_schematic_and_extracted_names():
    assert find_device(SCHEMATIC, "lna_core", "y", "vb_cg", "rf_in", "sky130_fd_pr__nfet_01v8_lvt") == "xmcg"
    assert find_device(EXTRACTED, "lna_core", "y", "vb_cg", "rf_in", "sky130_fd_pr__nfet_01v8_lvt") == "x4"


def test_drain_and_source_in_either_order():
    assert find_device(EXTRACTED, "lna_core", "d", "gcs", "vss", "sky130_fd_pr__nfet_01v8") == "x3"
    assert find_device(EXTRACTED, "lna_core", "vss", "gcs", "d", "sky130_fd_pr__nfet_01v8") == "x3"


def test_model_gate_and_subcircuit_must_match():
    with pytest.raises(ValueError):
        find_device(SCHEMATIC, "lna_core", "y", "vb_cg", "rf_in", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(ValueError):
        find_device(EXTRACTED, "lna_core", "z", "gcs", "d", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(ValueError):
        find_device(SCHEMATIC, "missing_core", "y", "vb_cg", "rf_in", "sky130_fd_pr__nfet_01v8_lvt")


def test_labels_follow_the_schematic_devices():
    schematic = """.subckt lna_core rf_in y vss
xmcs d gcs vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64
xrcg1 vdda y vss sky130_fd_pr__res_high_po w=5.73 l=9.1
xrcg2 vdda y vss sky130_fd_pr__res_high_po w=5.73 l=9.1
.ends
"""
    extracted = """.subckt lna_core rf_in y vss
X1 d gcs vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 vss gcs d vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X280 y vdda vss sky130_fd_pr__res_high_po_5p73 l=9.1
X9 z vb_cas d vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends
"""
    found = labels(extracted, schematic, "lna_core")
    assert found == {"x1": "xmcs", "x3": "xmcs", "x280": "xrcg", "x9": "x9"}
