import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer, with_timeout

from model.plant import DividerChain, DutyPlant, SwingPlant

HALF_PERIOD_FS = 62_500
FS_PER_NS = 1_000_000
CLK2G_PERIOD_NS = 0.5

ADDRESS = {"ctrl": 0x0, "pre": 0x1, "post": 0x2, "main": 0x3, "dcc_code": 0x4, "tail_code": 0x5,
           "status": 0x6, "flags": 0x7, "dcc_wait": 0x8, "swing_wait": 0x9, "dither": 0xA}
FLAG_BITS = {"illegal_write": 0, "dcc_timeout": 1, "dcc_range": 2, "swing_timeout": 3, "swing_range": 4}
PRESETS = {"off": 0, "1m": 1, "18db": 2}
RESET_SETTINGS = {"dcc_wait": 64, "swing_wait": 32, "dither": 8}

DCC_BITS = 7
TAIL_BITS = 6
SAMPLE_DELAY = 7
LOGIC_RESET_EDGES = 2

OUTPUTS = {"word_clk": 1, "planes": 8, "reg_rdata": 8, "dcc_code": 7, "det_chop": 1, "det_strobe": 1,
           "tail_code": 6, "swing_chop": 1, "swing_strobe": 1, "pre": 5, "post": 5, "main": 5, "done": 1}


def sequence_cycles(settings):
    """Upper bound of one whole training in clk2g cycles, from the waits and the dither count."""
    dither = max(settings["dither"], 1)
    duty = 2 * (DCC_BITS + dither) * (max(settings["dcc_wait"], 1) + SAMPLE_DELAY + 1)
    swing = 2 * (TAIL_BITS + dither) * (max(settings["swing_wait"], 1) + SAMPLE_DELAY + 1)

    # both steps may run to their time-outs, which are at least twice the longest search
    return 3 * (duty + swing) + 200


def unknown_bits(value):
    return sum(1 for bit in str(value) if bit.lower() in "xzuw-")


class Lane:
    """The logic's analog surroundings: clk8g, rst_sync and dividers, the duty and swing plants."""

    active = None

    def __init__(self, dut, params, closed=True):
        self.dut = dut
        self.params = params
        self.closed = closed
        self.duty = DutyPlant(params)
        self.swing = SwingPlant(params)
        self.chain = DividerChain()
        self.rst_n = 0
        self.clk8g = 0
        self.clk2g = 0
        self.clk2g_rises = 0
        self.first_rise_ns = None
        self.edge_ns = None
        self.trace = []
        self.seen = {}
        self.done = Event()
        self.started_ns = None

    def start(self):
        # a lane left running from an earlier case would drive the same clock and comparator inputs
        if Lane.active is not None:
            Lane.active.stop()
        Lane.active = self
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk2g.value = 0
        dut.word.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.det_out.value = 0
        dut.swing_cmp.value = 0
        self.now_fs = get_sim_time("fs")
        self.started_ns = self.now_fs / FS_PER_NS
        self.duty = DutyPlant(self.params, time_ns=self.started_ns)
        self.swing = SwingPlant(self.params, time_ns=self.started_ns)
        self.task = cocotb.start_soon(self.run())

    def stop(self):
        self.task.cancel()

    def now_ns(self):
        return self.now_fs / FS_PER_NS

    def set_reset(self, level):
        self.rst_n = level
        self.dut.rst_n.value = level
        if not level:
            self.apply(self.chain.edge(self.clk8g, 0))

    def apply(self, clk2g):
        if clk2g == self.clk2g:
            return
        self.clk2g = clk2g
        self.dut.clk2g.value = clk2g
        if clk2g:
            self.clk2g_rises += 1
            self.edge_ns = self.now_ns()
            if self.first_rise_ns is None:
                self.first_rise_ns = self.edge_ns

    async def run(self):
        while True:
            await Timer(HALF_PERIOD_FS, "fs")
            self.now_fs += HALF_PERIOD_FS
            self.clk8g ^= 1

            # the outputs of the last clk2g edge have settled by now
            if self.edge_ns is not None and self.closed:
                self.observe(self.edge_ns)
                self.edge_ns = None

            self.apply(self.chain.edge(self.clk8g, self.rst_n))

    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise AssertionError(f"{name} is {value} after a clk2g edge at {self.now_ns():.3f} ns")
        return int(value)

    def observe(self, edge_ns):
        now = {name: self.read(name) for name in ("dcc_code", "det_chop", "det_strobe", "tail_code",
                                                   "swing_chop", "swing_strobe", "done")}
        last = self.seen or now

        if now["dcc_code"] != self.duty.code:
            self.duty.set_code(edge_ns, now["dcc_code"])
        if now["det_chop"] != self.duty.chop:
            self.duty.set_chop(edge_ns, now["det_chop"])
        if now["tail_code"] != self.swing.code:
            self.swing.set_code(edge_ns, now["tail_code"])
        if now["swing_chop"] != self.swing.chop:
            self.swing.set_chop(edge_ns, now["swing_chop"])

        # strobes
        if now["det_strobe"] and not last.get("det_strobe", 0):
            ready_ns, bit = self.duty.strobe(edge_ns)
            self.present(self.dut.det_out, bit, ready_ns)
            self.trace.append({"time_ns": round(edge_ns, 4), "loop": "duty", "chop": self.duty.chop,
                               "code": self.duty.code, "bit": bit})
        if now["swing_strobe"] and not last.get("swing_strobe", 0):
            ready_ns, bit = self.swing.strobe(edge_ns)
            self.present(self.dut.swing_cmp, bit, ready_ns)
            self.trace.append({"time_ns": round(edge_ns, 4), "loop": "swing", "chop": self.swing.chop,
                               "code": self.swing.code, "bit": bit})

        if now["done"] and not last.get("done", 0):
            self.done.set()
        self.seen = now

    def present(self, signal, bit, ready_ns):
        delay_fs = round(ready_ns * FS_PER_NS) - self.now_fs
        if delay_fs <= 0:
            signal.value = bit
        else:
            cocotb.start_soon(self.later(signal, bit, delay_fs))

    @staticmethod
    async def later(signal, bit, delay_fs):
        await Timer(delay_fs, "fs")
        signal.value = bit

    async def release(self, hold_ns=2.5):
        """Hold rst_n low, then release it away from a rising clk8g edge."""
        self.set_reset(0)
        await Timer(round(hold_ns * FS_PER_NS) + HALF_PERIOD_FS // 2, "fs")
        self.set_reset(1)

    async def out_of_reset(self):
        # the logic's own synchroniser holds it for two clk2g edges, and a register write
        # before then is lost
        while self.clk2g_rises < LOGIC_RESET_EDGES + 1:
            await RisingEdge(self.dut.clk2g)

    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.clk2g)
        dut.reg_we.value = 1
        dut.reg_addr.value = ADDRESS[name]
        dut.reg_wdata.value = value
        await FallingEdge(dut.clk2g)
        dut.reg_we.value = 0

    async def read_register(self, name):
        dut = self.dut
        await FallingEdge(dut.clk2g)
        dut.reg_addr.value = ADDRESS[name]
        await FallingEdge(dut.clk2g)
        value = dut.reg_rdata.value
        if not value.is_resolvable:
            raise AssertionError(f"register {name} reads {value}")
        return int(value)

    async def wait_done(self, settings, cycle_limit=None):
        limit_ns = (cycle_limit or sequence_cycles(settings)) * CLK2G_PERIOD_NS
        await with_timeout(self.done.wait(), round(limit_ns * FS_PER_NS), "fs")

    async def retrain(self, settings):
        self.done.clear()
        await self.write("ctrl", await self.read_register("ctrl") | 0x10)
        await self.wait_done(settings)

    async def results(self):
        flags = await self.read_register("flags")
        status = await self.read_register("status")
        main_units = await self.read_register("main")
        # the lane's code pins take these buses bit by bit
        codes = {name: self.read(name) for name in ("dcc_code", "tail_code", "pre", "post", "main")}
        return {
            **codes,
            "main_units": main_units,
            "done": status & 1,
            "duty_done": status >> 1 & 1,
            "swing_done": status >> 2 & 1,
            "step": status >> 3 & 7,
            "flags": {name: flags >> bit & 1 for name, bit in FLAG_BITS.items()},
            "trace": list(self.trace),
        }


async def bring_up(dut, params, preset="1m", settings=None, cycle_limit=None):
    """Train from rst_n with the plant in the loop; settings other than the reset values retrain once."""
    if preset not in PRESETS:
        raise ValueError(f"preset must be one of {', '.join(PRESETS)}, not {preset!r}")
    lane = Lane(dut, params)
    lane.start()
    await lane.release()

    if preset != "1m":
        await lane.out_of_reset()
        await lane.write("ctrl", PRESETS[preset] << 2)
    await lane.wait_done(RESET_SETTINGS, cycle_limit)

    chosen = dict(RESET_SETTINGS, **(settings or {}))
    if chosen != RESET_SETTINGS:
        for name, value in chosen.items():
            await lane.write(name, value)
        lane.trace.clear()
        await lane.retrain(chosen)
    return lane, await lane.results()
