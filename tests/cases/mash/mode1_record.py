#!/usr/bin/env python3
"""Writes mode1_record.json next to this file: the k sequence of the plain MASH 1-1 (mode 1)
from reset, as the modulator ran before the dithered mode was added (16-bit accumulators, the
registered k = k_int + c1 + c2 - c2(n-1)), for the words that the modulator tests replay.

Generated file; rerun this script to regenerate it. The equations are kept here on their own,
so a change to model/mash.py or rtl/qs_mash.sv cannot move the record."""

import hashlib
import json
from pathlib import Path

EDGES = 100000
WORDS = [
    ("1/2", 2, 0x8000),
    ("3/8", 2, 0x6000),
    ("1/16", 2, 0x1000),
    ("1/65536", 2, 0x0001),
    ("0xffff", 1, 0xFFFF),
    ("5.3_GHz", 2, 39322),
]
FIRST = 64


def sequence(k_int, frac, edges):
    acc1 = acc2 = carry2_last = 0
    words = []
    for _ in range(edges):
        sum1 = acc1 + frac
        carry1, acc1 = sum1 >> 16, sum1 & 0xFFFF
        sum2 = acc2 + acc1
        carry2, acc2 = sum2 >> 16, sum2 & 0xFFFF
        words.append(min(max(k_int + carry1 + carry2 - carry2_last, 0), 7))
        carry2_last = carry2
    return words


def record():
    entries = []
    for name, k_int, frac in WORDS:
        words = sequence(k_int, frac, EDGES)
        entries.append({"name": name, "k_int": k_int, "frac": frac, "edges": EDGES,
                        "sha256": hashlib.sha256(bytes(words)).hexdigest(),
                        "sum": sum(words), "first": words[:FIRST]})
    return {"generator": "tests/cases/mash/mode1_record.py",
            "what": "k after each edge from reset, mode 1, sha256 over one byte a word",
            "words": entries}


if __name__ == "__main__":
    path = Path(__file__).with_name("mode1_record.json")
    path.write_text(json.dumps(record(), indent=1) + "\n")
    print(f"wrote {path}")
