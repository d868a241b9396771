"""Closing table gap case"""

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent


def gap_record():
    """small_nominal.json with lin's ss figure printed as none and op's sf corner gone"""
    record = json.loads((HERE / "small_nominal.json").read_text())
    record["commands"] = [record["commands"][0].replace("small", "gap")]
    record["figures"]["lin"]["ss"]["deviation_pct"] = "none"
    del record["figures"]["op"]["sf"]
    record["rows"] = {}
    return json.dumps(record, indent=1) + "\n"


if __name__ == "__main__":
    # write the case beside this script
    (HERE / "gap_nominal.json").write_text(gap_record())
    print(f"wrote {HERE / 'gap_nominal.json'}")
