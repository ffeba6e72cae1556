# ----------------------------------------------------------------------------
# logic_bench.py: random traffic on the model against a reference
# ----------------------------------------------------------------------------
import json
import os
import random
from collections import Counter

import cocotb
from cocotb.triggers import Timer

from finro.model_access import access_ns, read_stages

ALL = 0xFFFF
STOP_PS = 20_000
DIP_PS = 50_000
# period, input setup and hold in ps, as the datasheet gives them
RANGES = {"full": (10_000, 1_500, 1_000), "lv": (25_000, 3_500, 2_500)}
PATTERNS = (0x0000, 0xFFFF, 0x5555, 0xAAAA, 0x00FF, 0xFF00)
REPORTED = 20


class Reference:
    """The macro as the datasheet describes it: words, unknown flags, RD."""

    def __init__(self):
        self.word = [0] * 16
        self.lost = [True] * 16
        self.rd, self.rd_lost = 0, ALL

    def write(self, row, data):
        self.word[row], self.lost[row] = data, False

    def read(self, row, collide=False):
        self.rd = self.word[row]
        self.rd_lost = ALL if self.lost[row] or collide else 0

    def reset(self):
        self.rd, self.rd_lost = 0, 0

    def dip(self):
        self.lost = [True] * 16
        self.rd_lost = ALL


class Bench:
    def __init__(self, dut, stages, supplies, seed):
        self.dut, self.stages, self.supplies = dut, stages, supplies
        self.random = random.Random(seed)
        self.reference = Reference()
        self.failures = self.checks = self.cycles = 0
        self.counts = Counter()
        self.in_reset = False

    # Range and supply, with CLK stopped low
    def select(self, name):
        self.range = name
        self.period, self.setup, self.hold = RANGES[name]
        self.supply = self.supplies[name]
        self.high = self.period // 2
        stage = {key: self.stages[f"{key}_{name}_ns"] * 1e3 for key in ("clk_ren", "ren_wl")}
        access = access_ns(self.stages, name) * 1e3
        if access >= self.high:
            raise ValueError(f"{name}: access {access:.0f} ps does not end inside the high phase")
        # The model's logic sees CLK one CLK-to-REN delay late, so its latches close then.
        if stage["clk_ren"] >= self.hold:
            raise ValueError(f"{name}: CLK to REN {stage['clk_ren']:.0f} ps is not inside the {self.hold} ps hold")
        # High-phase resets: one between WEN and the write wordline rising, one after the access.
        self.early_reset = int(stage["clk_ren"] + stage["ren_wl"] / 2)
        self.late_reset = int((access + self.high) / 2)
        self.dut.LV.value = int(name == "lv")
        self.dut.VDD.value = self.supply

    def check(self, what):
        self.checks += 1
        rd = self.dut.RD.value.to_unsigned()
        rd_lost = self.dut.RD_X.value.to_unsigned()
        expected, expected_lost = self.reference.rd, self.reference.rd_lost
        known = ~expected_lost & ALL
        if rd_lost != expected_lost or (rd & known) != (expected & known):
            self.failures += 1
            if self.failures <= REPORTED:
                self.dut._log.error(f"{what}, cycle {self.cycles} ({self.range}): RD {rd:04x} RD_X {rd_lost:04x}, "
                                    f"expected {expected:04x} RD_X {expected_lost:04x}")

    def scramble(self):
        """Random values on every input the macro latches."""
        draw, dut = self.random, self.dut
        dut.WE.value, dut.WA.value, dut.WD.value = draw.getrandbits(1), draw.getrandbits(4), draw.getrandbits(16)
        dut.RE.value, dut.RA.value = draw.getrandbits(1), draw.getrandbits(4)

    async def cycle(self, we=0, wa=0, wd=0, re=0, ra=0, reset_at=None):
        """One clock cycle from the setup window, CLK low, to the next."""
        dut = self.dut
        dut.WE.value, dut.WA.value, dut.WD.value = we, wa, wd
        dut.RE.value, dut.RA.value = re, ra
        await Timer(self.setup, "ps")
        dut.CLK.value = 1

        # From the hold time to the next setup window the inputs move twice, once at a random time.
        events = [(self.hold, self.scramble), (self.high, self.fall),
                  (self.random.randrange(self.hold, self.period - self.setup), self.scramble)]
        if reset_at is not None:
            events.append((reset_at, self.assert_reset))
        now = 0
        for at, action in sorted(events, key=lambda event: event[0]):
            if at > now:
                await Timer(at - now, "ps")
                now = at
            action()
        await Timer(self.period - self.setup - now, "ps")
        self.cycles += 1

        # A reset before the write wordline rises leaves the row unknown and the read undone.
        reference = self.reference
        interrupted = reset_at == self.early_reset
        if we and not self.in_reset:
            if interrupted:
                reference.lost[wa] = True
            else:
                reference.write(wa, wd)
                self.counts["writes"] += 1
        if re and not self.in_reset and not interrupted:
            reference.read(ra, collide=bool(we) and wa == ra)
            self.counts["reads"] += 1
        if reset_at is not None:
            reference.reset()
            self.in_reset = True
        self.check("in reset" if self.in_reset else "read" if re else "hold")

    def fall(self):
        self.dut.CLK.value = 0

    def assert_reset(self):
        self.dut.RST_N.value = 0

    def traffic(self):
        """Inputs of one random cycle; never one row read and written."""
        draw = self.random
        we, re = int(draw.random() < 0.5), int(draw.random() < 0.6)
        wa, ra = draw.randrange(16), draw.randrange(16)
        if we and re and wa == ra:
            ra = (ra + draw.randrange(1, 16)) % 16
        wd = draw.choice(PATTERNS) if draw.random() < 0.1 else draw.getrandbits(16)
        return dict(we=we, wa=wa, wd=wd, re=re, ra=ra)

    async def reset(self):
        """A reset in the low phase, in the high phase before the write, or after the access."""
        kind = self.random.choice(("low", "early", "late"))
        self.counts[f"{kind}_resets"] += 1
        if kind == "low":
            self.dut.RST_N.value = 0
            self.reference.reset()
            self.in_reset = True
        else:
            reset_at = self.early_reset if kind == "early" else self.late_reset
            await self.cycle(**self.traffic(), reset_at=reset_at)
        for _ in range(self.random.randrange(1, 4)):
            await self.cycle(**self.traffic())
        self.dut.RST_N.value = 1
        self.in_reset = False

    async def stop(self, name, dip):
        """CLK stopped low: a supply dip (below retention, or shallow), then the range given."""
        await Timer(STOP_PS, "ps")
        if dip:
            retention = self.stages["retention_v"]
            deep = dip == "deep"
            self.dut.VDD.value = max(retention - 0.15, 0.0) if deep else retention + 0.1
            await Timer(DIP_PS, "ps")
            if deep:
                self.reference.dip()
            self.counts[f"{dip}_dips"] += 1
        self.select(name)
        await Timer(STOP_PS, "ps")
        self.check(f"after a stop ({dip or 'no'} dip)")

    async def collide(self):
        """Directed: one row read and written in one cycle reads unknown, and holds the new word."""
        row, data = self.random.randrange(16), self.random.getrandbits(16)
        await self.cycle(we=1, wa=row, wd=data, re=1, ra=row)
        await self.cycle(re=1, ra=row)
        self.counts["collisions"] += 1


@cocotb.test()
async def random_traffic(dut):
    stages = read_stages(os.environ["FINRO_STAGES"])
    supplies = {name: float(os.environ[f"FINRO_VDD_{name.upper()}"]) for name in RANGES}
    total = int(os.environ["FINRO_CYCLES"])
    bench = Bench(dut, stages, supplies, int(os.environ["FINRO_SEED"]))

    # Power-up in reset, CLK low
    dut.CLK.value, dut.RST_N.value = 0, 0
    dut.WE.value, dut.RE.value = 0, 0
    bench.select("full")
    bench.reference.reset()
    bench.in_reset = True
    await bench.cycle()
    dut.RST_N.value = 1
    bench.in_reset = False

    name = "full"
    while bench.cycles < total:
        dip = bench.random.choice((None, None, "deep", "shallow"))
        await bench.stop(name, dip)
        await bench.collide()
        for _ in range(bench.random.randrange(1500, 3500)):
            if bench.random.random() < 1 / 1200:
                await bench.reset()
            else:
                await bench.cycle(**bench.traffic())
        bench.counts[f"{name}_segments"] += 1
        name = "lv" if name == "full" else "full"

    dut._log.info(f"{bench.cycles} cycles, {bench.checks} checks, {bench.failures} failures, {dict(bench.counts)}")
    with open(os.environ["FINRO_RESULT"], "w") as result:
        json.dump({"failures": bench.failures, "checks": bench.checks, "cycles": bench.cycles,
                   "counts": dict(bench.counts)}, result)
    assert bench.failures == 0, f"{bench.failures} of {bench.checks} checks failed"
