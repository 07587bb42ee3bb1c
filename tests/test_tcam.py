import pytest

from sapcam.tcam import Entry, Tcam


def test_x_bits_and_key_mask():
    entry = Entry(value=0b1010, mask=0b0001)
    assert entry.matches(0b1011)
    assert not entry.matches(0b1000)
    assert entry.matches(0b1000, key_mask=0b0010)
    assert entry.misses(0b0101) == 3


def test_search_vector_has_row_order():
    tcam = Tcam(entries=3)
    tcam.write(0, 0x00FF, 0)
    tcam.write(1, 0x0F0F, 0)
    tcam.write(2, 0x0000, 0xFFFF)
    assert tcam.search(0x0F0F) == 0b110
    assert tcam.search(0x00FF) == 0b101


def test_unwritten_entry_and_bad_address_fail():
    tcam = Tcam(entries=2)
    tcam.write(0, 1, 0)
    with pytest.raises(ValueError):
        tcam.search(1)
    with pytest.raises(ValueError):
        tcam.write(2, 1, 0)
