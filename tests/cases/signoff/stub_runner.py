#!/usr/bin/env python3
# Deliberate test stand-in: takes the place of $PYTHON_EXE for the kit's
# run_drc.py / run_lvs.py in tests of ifnano.signoff's runners (run folders,
# exit codes, logs), without the kit's decks. It is called as
#     stub_runner.py <path of run_drc.py or run_lvs.py> --opt=value ...
# and writes what the named runner would: DRC a merged report
# <gds stem>_<cell>_full.lyrdb and its console verdict; LVS a log <cell>.log.
# STUB_MODE chooses the behaviour (default "auto": DRC fails with one MIM.b
# marker when the layout's file name holds "damaged", LVS says match);
# STUB_SLEEP (s, default 0) waits before writing, so that runs overlap.
import os
import sys
import time
from pathlib import Path

MODE = os.environ.get("STUB_MODE", "auto")
SLEEP = float(os.environ.get("STUB_SLEEP", "0"))

LYRDB = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <description>stand-in report</description>
 <top-cell>{cell}</top-cell>
 <categories>
  <category><name>MIM.b</name><description>Min. MIM space = 0.60</description></category>
 </categories>
 <cells><cell><name>{cell}</name></cell></cells>
 <items>{items}
 </items>
</report-database>
"""
ITEM = """
  <item><tags/><category>'MIM.b'</category><cell>{cell}</cell><visited>false</visited>
   <multiplicity>1</multiplicity><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>"""


def opts(argv):
    return dict(a[2:].split("=", 1) for a in argv if a.startswith("--") and "=" in a)


def drc(o):
    gds, cell, run = Path(o["path"]), o["topcell"], Path(o["run_dir"])
    print(f"INFO | Running stand-in DRC on design {gds}, topcell: {cell}", flush=True)
    if MODE == "hang":
        time.sleep(3600)
    time.sleep(SLEEP)
    if MODE == "crash":
        print("Traceback (most recent call last):\nRuntimeError: stand-in crash", file=sys.stderr)
        return 3
    fail = "damaged" in gds.name if MODE == "auto" else MODE in ("fail", "fail_rc0")
    if MODE != "no_report":
        (run / f"{gds.stem}_{cell}_full.lyrdb").write_text(
            LYRDB.format(cell=cell, items=ITEM.format(cell=cell) if fail else ""))
    if fail:
        print("ERROR | --- KLayout DRC Check Failed: Violations were detected in the layout. ---")
        print("ERROR | Violated rules are : {'MIM.b'}")
        return 0 if MODE == "fail_rc0" else 1
    print("INFO | --- KLayout DRC Check Passed: No DRC violations detected in the layout. ---")
    return 0


LVS_END = {
    "match": "INFO : Congratulations! Netlists match.",
    "mismatch": "ERROR : Netlists don't match",
    "both": "INFO : Congratulations! Netlists match.\nERROR : Netlists don't match",
    "truncated": "Starting SG13G2 LVS Comparison in strict port mode.",
}


def lvs(o):
    cell, run = o["topcell"], Path(o["run_dir"])
    mode = "match" if MODE == "auto" else MODE
    time.sleep(SLEEP)
    if mode == "hang":
        time.sleep(3600)
    log = run / f"{cell}.log"
    if mode == "empty":
        log.write_text("")
        return 0
    if mode == "no_log":
        return 0
    if mode == "warn":
        print(f"Warning: Line ignored in {o['netlist']}, line 15", flush=True)
        mode = "match"
    rc = 0
    if mode == "crash":
        mode, rc = "truncated", 1
    if mode == "mismatch_rc1":
        mode, rc = "mismatch", 1
    log.write_text(f"Starting stand-in LVS on {cell}\n{LVS_END[mode]}\nLVS Total Run time 0.1 seconds\n")
    return rc


if __name__ == "__main__":
    runner = Path(sys.argv[1]).name
    o = opts(sys.argv[2:])
    sys.exit(drc(o) if runner == "run_drc.py" else lvs(o) if runner == "run_lvs.py" else 9)
