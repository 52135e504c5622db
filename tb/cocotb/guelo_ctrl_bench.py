import json
import os
from pathlib import Path

import cocotb

from guelo import logicbench


@cocotb.test()
async def lanes(dut):
    plan = json.loads(Path(os.environ["GUELO_LOGIC_PLAN"]).read_text())
    results = await logicbench.run_lanes(dut, logicbench.build_lanes(plan), plan["limit"])
    Path(os.environ["GUELO_LOGIC_RESULTS"]).write_text(json.dumps(results))
