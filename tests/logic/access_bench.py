# ----------------------------------------------------------------------------
# access_bench.py: access reads of the model in both ranges
# ----------------------------------------------------------------------------
import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

SETUP_PS = 2_000
PERIOD_PS = {"full": 10_000, "lv": 25_000}
ONES, ZEROS = 0xFFFF, 0x0000


@cocotb.test()
async def access(dut):
    reads = []

    async def cycle(period, we=0, wa=0, wd=0, re=0, ra=0):
        dut.WE.value, dut.WA.value, dut.WD.value = we, wa, wd
        dut.RE.value, dut.RA.value = re, ra
        await Timer(SETUP_PS, "ps")
        dut.CLK.value = 1
        rise = get_sim_time("ps")
        await Timer(period // 2, "ps")
        dut.CLK.value = 0
        await Timer(period - period // 2 - SETUP_PS, "ps")
        return rise

    # Power-up and reset, CLK low
    dut.CLK.value = 0
    dut.RST_N.value = 0
    dut.LV.value = 0
    dut.VDD.value = float(os.environ["FINRO_VDD_FULL"])
    await cycle(PERIOD_PS["full"])
    dut.RST_N.value = 1

    for name in ("full", "lv"):
        # Range change with CLK stopped low
        await Timer(20_000, "ps")
        dut.LV.value = int(name == "lv")
        dut.VDD.value = float(os.environ[f"FINRO_VDD_{name.upper()}"])
        await Timer(20_000, "ps")

        period = PERIOD_PS[name]
        await cycle(period, we=1, wa=1, wd=ONES)
        await cycle(period, we=1, wa=2, wd=ZEROS)
        await cycle(period, re=1, ra=2)
        for row, word in ((1, ONES), (2, ZEROS)):
            rise = await cycle(period, re=1, ra=row)
            reads.append({"range": name, "rise_ps": rise, "word": word})
        await cycle(period)

    with open(os.environ["FINRO_RESULT"], "w") as result:
        json.dump({"reads": reads}, result)
