"""Behavioural ternary CAM, the reference for every search bench."""

from dataclasses import dataclass

WIDTH = 16
ENTRIES = 16
FULL = (1 << WIDTH) - 1


@dataclass(frozen=True)
class Entry:
    value: int
    mask: int  # 1 stores X

    def matches(self, key: int, key_mask: int = 0) -> bool:
        cared = FULL & ~self.mask & ~key_mask
        return (self.value ^ key) & cared == 0

    def misses(self, key: int, key_mask: int = 0) -> int:
        cared = FULL & ~self.mask & ~key_mask
        return bin((self.value ^ key) & cared).count("1")


class Tcam:
    def __init__(self, entries: int = ENTRIES):
        # Cells power up in an unknown state; an entry is only compared once written.
        self.entries = [None] * entries
        self.match = 0

    def write(self, address: int, value: int, mask: int) -> None:
        if not 0 <= address < len(self.entries):
            raise ValueError(f"address {address} out of range")
        self.entries[address] = Entry(value & FULL, mask & FULL)

    def search(self, key: int, key_mask: int = 0) -> int:
        vector = 0
        for row, entry in enumerate(self.entries):
            if entry is None:
                raise ValueError(f"entry {row} searched before it was written")
            if entry.matches(key, key_mask):
                vector |= 1 << row
        self.match = vector
        return vector
