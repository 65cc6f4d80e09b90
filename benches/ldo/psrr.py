import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import operating  # noqa: E402
from padtripsizer import spice  # noqa: E402


class PsrrError(RuntimeError):
    pass


def deck(header, netlist, vdd, iload, cload, start):
    return f"""* ldo psrr testbench: rejection of 1 V on the supply at the row's load
.include "{header}"
.include "{netlist}"
vsupply vin 0 dc {vdd} ac 1
vref vref 0 {operating.REFERENCE}
xdut vin 0 vref vout ldo
iload vout 0 {iload}
cload vout 0 {cload}

* the DC solver alone has settled this loop with VOUT above VIN or not at all, so
* every node starts from the end of the ramp, and the script checks VOUT and fb
{start}

.control
set noaskquit
op
let vout_op = v(vout)
let vin_op = v(vin)
let fb_op = v({operating.FEEDBACK})
print vout_op vin_op fb_op

ac dec 20 10 100meg
let rejection = -db(v(vout))
meas ac psrr_1k find rejection at=1k
meas ac psrr_1m find rejection at=1meg
.endc

.end
"""


def environment():
    names = ["NETLIST", "HEADER", "DIR", "VDD", "ILOAD", "CLOAD"]
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise PsrrError(f"{', '.join(missing)} not set")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def main():
    try:
        settings = environment()
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        netlist = Path(settings["netlist"]).resolve()
        if not netlist.is_file():
            raise PsrrError(f"netlist {netlist} is missing")
        header = Path(settings["header"]).resolve()
        folder = Path(settings["dir"])

        nodes = operating.settle(header, netlist, folder, settings["vdd"], settings["iload"], settings["cload"], seed)
        text = deck(header, netlist, settings["vdd"], settings["iload"], settings["cload"], operating.nodeset(nodes))
        values = spice.run(text, folder, expect=["vout_op", "vin_op", "fb_op", "psrr_1k", "psrr_1m"], name="psrr",
                           seed=seed, gmin_may_fail=True)
        operating.check(values["vin_op"], values["vout_op"], values["fb_op"], "psrr")
    except (PsrrError, operating.OperatingError, spice.SimulationError) as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1

    print(f"psrr_1k = {values['psrr_1k']:.4f}")
    print(f"psrr_1m = {values['psrr_1m']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
