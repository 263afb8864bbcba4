# ==============================================================================
#  make_ccs_clkinv8.py  writes ccs_clkinv8.json from ngspice runs
# ==============================================================================

import json
import os
import sys
import tempfile
from pathlib import Path

from ebbcurrent import cells, characterise, devices, fits, kitlib, netlist, spice, verify

CELL    = "sky130_fd_sc_hd__clkinv_8"
CORNERS = [(6.50743e-10, 5e-16), (6.50743e-10, 1.87299e-15), (1.5e-9, 5e-16), (1.5e-9, 1.87299e-15)]
TARGET  = (1.075e-9, 1.19e-15)


def main(path):
    environ = {name: value for name, value in os.environ.items() if name != "SIGNOFF_HEADER"}
    header = spice.model_header("tt", environ=environ)
    build = Path(tempfile.mkdtemp(prefix="ccs-case-"))
    cell = netlist.read_cell(CELL)
    logic = cells.characterise_logic([cell], "tt", header, build)[CELL]

    # device fits for the holds and steps
    kinds = netlist.inventory([cell])
    swept = spice.run_jobs([devices.sweep_job(kind, "tt", header) for kind in kinds], header, build)
    version = spice.ngspice_version()
    device_fits = {kind.key: fits.fit_device(kind.key, devices.build_table(kind, "tt", result, version),
                                             verify.STEP_LOAD)
                   for kind, result in zip(kinds, swept)}

    kit_header = kitlib.read_header(kitlib.kit_liberty_path("tt"))
    thresholds = characterise.Thresholds.from_header(kit_header)
    plan = characterise.CellPlan(cell, logic, characterise.drive(cell, device_fits),
                                 characterise.Grid((6.50743e-10, 1.5e-9), (5e-16, 1.87299e-15)),
                                 thresholds=thresholds, vdd=spice.corner("tt").vdd)
    state = logic.states[0]
    requests = [characterise.Request(*point) for point in CORNERS + [TARGET]]
    characterise.run_requests([(plan, state, requests)], [plan], "tt", header,
                              kit_header.driver_waveform, thresholds, build)

    def record(slew, load):
        result = plan.results[(state.label, "rise", slew, load)]
        return {"slew": slew, "load": load, "delay": result.delay, "transition": result.transition,
                "reference": result.input_cross, "times": list(result.times),
                "currents": list(result.currents)}

    data = {"written_by": "tests/cases/make_ccs_clkinv8.py", "cell": CELL, "state": state.label,
            "input_edge": "rise", "output_edge": "fall", "ngspice": version,
            "corners": [record(*point) for point in CORNERS], "target": record(*TARGET)}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("ccs_clkinv8.json"))
