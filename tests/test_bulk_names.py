"""Bulk labels of schematic and extracted probe names."""
import pytest

from ostap.post import BULKS, bulk_label


def test_extracted_and_schematic_names_agree():
    assert bulk_label("xdut.xcore.xap1.xint_bp") == "ap1_int_p"
    assert bulk_label("xdut.xcore.xap1.xint.bp") == "ap1_int_p"
    assert bulk_label("xdut.xcore.xap1.xfol_bn") == "ap1_fol_n"
    assert bulk_label("xdut.xcore.xgain.bn") == "gain_n"


def test_every_bulk_has_its_own_label():
    labels = [bulk_label(node) for node in BULKS]
    assert len(set(labels)) == len(BULKS)


def test_garbled_bulk_name_fails():
    with pytest.raises(KeyError):
        bulk_label("xdut.xcore.xap1.xint_bq")
