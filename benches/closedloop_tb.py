"""cocotb test of one cold start of qs_logic around the plant, for the cold-start runner."""

import json
import os
from pathlib import Path

import cocotb

from closedloop import ClosedLoop, save_trace, start_writes, summary
from model.blocks import Blocks
from model.loop import Plant


def stop_after_lock(after_lock_s):
    def check(loop):
        word = loop.word
        if word is not None and (word.lock or word.cal_error):
            loop.stop(after_lock_s if word.lock else 0.0)
    return check


@cocotb.test()
async def cold_start(dut):
    folder = Path(os.environ["QS_COLDSTART_FOLDER"])
    job = json.loads((folder / "job.json").read_text())

    blocks = Blocks.load(job["plant"])
    plant = Plant(blocks, sampler_offset_s=job.get("sampler_offset_s"),
                  ring_scale=job.get("ring_scale", 1.0))
    loop = ClosedLoop(dut, plant)
    for addr, data in start_writes(job["k_int"], job["frac"], job["fractional"],
                                   job["trim_target"], job["settle"], job.get("dither", False)):
        loop.write(addr, data)
    loop.every_ref(stop_after_lock(job["after_lock_s"]))
    await loop.run(job["limit_s"])

    result = summary(job["name"], loop, blocks, job["k_int"], job["frac"], job["fractional"])
    save_trace(plant.trace, folder / "trace.npz")
    (folder / "record.json").write_text(json.dumps(loop.record()))
    (folder / "result.json").write_text(json.dumps(result, indent=1))
