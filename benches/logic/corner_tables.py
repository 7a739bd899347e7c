import json
import math
import sys
from pathlib import Path

# recorded tuning figures of the wire-loaded schematic (tuning bench, first cut): band 0 and band 15 at vmid,
# and the Kvco of the band that reaches 700 MHz
RECORDED = {
    "slow": {"temp_c": 125, "vdd_v": 1.71, "band0_hz": 217e6, "band15_hz": 905e6, "kvco_hz_per_v": 192e6},
    "fast": {"temp_c": -40, "vdd_v": 1.89, "band0_hz": 296e6, "band15_hz": 1340e6, "kvco_hz_per_v": 254e6},
}
TARGET_HZ = 700e6


def corner_table(typical, corner):
    figures = RECORDED[corner]
    parameters = dict(typical)
    parameters["corner"] = corner
    parameters["temp_c"] = figures["temp_c"]
    parameters["vdd_v"] = figures["vdd_v"]

    # band centres follow (4 + band)^k through the two recorded ends, and every band is linear in vctrl with
    # the recorded Kvco/f of the band in use
    exponent = math.log(figures["band15_hz"] / figures["band0_hz"]) / math.log(19 / 4)
    slope = figures["kvco_hz_per_v"] / TARGET_HZ
    vmid = parameters["vmid_v"]
    parameters["band_frequency_hz"] = [
        [round(figures["band0_hz"] * ((4 + band) / 4) ** exponent * (1 + slope * (vctrl - vmid)), -3)
         for vctrl in parameters["band_vctrl_v"]]
        for band in range(16)
    ]
    parameters["source"] = (
        f"written by benches/logic/corner_tables.py from tests/cases/model_typical.json and the {corner} tuning "
        f"figures recorded in the README (schematic, first cut): band 0 and 15 at vmid, each band linear in vctrl "
        f"with the Kvco/f of the band for 700 MHz; temp_c and vdd_v are the corner's, and every other key is "
        f"the typical file's, not measured at this corner"
    )
    return parameters


def main(argv):
    cases = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parents[2] / "tests" / "cases"
    typical = json.loads((cases / "model_typical.json").read_text())
    for corner in RECORDED:
        text = json.dumps(corner_table(typical, corner), indent=1)
        (cases / f"model_{corner}.json").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
