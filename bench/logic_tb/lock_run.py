import json
import os

from harness import Bench, logic_case, project_parameters

LIMIT_US = 30.0


@logic_case
async def lock_time(dut, record):
    bench = Bench(dut, record, project_parameters(), float(os.environ["LOGIC_FREF"]))
    await bench.begin()
    lock_us = await bench.lock(LIMIT_US)
    result = {"locked": lock_us is not None, "lock_us": lock_us, "band": bench.value("band"),
              "trim": bench.value("trim"), "vtune_v": bench.loop.vtune, "state": bench.state(),
              "unknown": record.unknown}
    with open(os.environ["LOGIC_RESULT"], "w") as stream:
        json.dump(result, stream)
    record.check(lock_us is not None, f"no lock within {LIMIT_US} us (state {bench.state()})")
