import json
import os
from pathlib import Path

import cocotb

from guelo import logicbench


@cocotb.test()
async def trim_sweep(dut):
    sweep = json.loads(Path(os.environ["GUELO_LOGIC_PLAN"]).read_text())
    codes = await logicbench.run_trim_sweep(dut, sweep, sweep["limit"])
    Path(os.environ["GUELO_LOGIC_RESULTS"]).write_text(json.dumps(codes))
