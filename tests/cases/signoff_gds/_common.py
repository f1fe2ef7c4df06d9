"""Shared by the damage scripts of this folder (each writes a damaged copy
of a clean ptat_ref layout for the sign-off gate tests): read, write, and
the layer numbers of the kit's Metal1 (drawing)."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

METAL1 = (8, 0)
CELL = "ptat_ref"


def read(src: Path) -> db.Layout:
    ly = db.Layout()
    ly.read(str(src))
    return ly


def write(ly: db.Layout, dst: Path) -> Path:
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def cli(damage) -> None:
    """`python <script> CLEAN.gds DAMAGED.gds [key=value ...]`"""
    if len(sys.argv) < 3:
        sys.exit(f"usage: {sys.argv[0]} CLEAN.gds DAMAGED.gds [key=value ...]")
    kw = dict(a.split("=", 1) for a in sys.argv[3:])
    damage(Path(sys.argv[1]), Path(sys.argv[2]), **kw)
