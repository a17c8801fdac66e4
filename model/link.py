"""The edge-by-edge loop as the analog plant of pll_logic in a cocotb testbench.

The plant drives ref_clk, tap and phase_err, and reads bias_en, pre, trk_en, acq_en, nsel,
band and out_en a quarter reference period after each reference edge, and fb_tc at each
falling tap edge. Edge times are kept exactly in the model, and the simulator gets each one
rounded to 1 ps, so rounding never accumulates.

    link = Link(dut, parameters, phase=0.3)
    link.start()
    await ClockCycles(dut.ref_clk, 500)
    link.drift(0.92, 200e-6)
"""

import math

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model import edge

CONTROLS = ("bias_en", "pre", "trk_en", "acq_en", "nsel", "band", "out_en")


class Link:
    """Runs an edge.Loop against the logic under test.

    dut: the cocotb handle of a module with pll_logic's ports. parameters: a
    model.parameters.Parameters. phase: where the first rising reference edge falls, as a
    share of the reference period after the start (0 to 1). vcp, vcz: initial filter nodes,
    vmid if not given. The ring starts with its tap just fallen.

    Hooks, usable at any time while the link runs:
      stop_reference()              ref_clk stays low from its next rising edge on
      scale_band(factor, band)      multiply one band's frequency, or every band's (band None)
      drift(factor, duration, band) ramp to factor times the present frequency over duration s
      gain                          factor on every pump current (loop gain), 1 by default
      mismatch                      net pump mismatch added in the up sense (0.2) or down (-0.2)
      frequency_error(share)        every band runs share faster and the control is held
      supply_step(delta_v)          the supply steps by delta_v now, with the fit's measured response
      clk_out_edges                 oscillator cycles counted while out_en was high
      phase_errors()                feedback edge less reference edge for each reference edge (s)
      unknown_reads                 logic outputs read as X or Z, which the plant took as 0
    """

    def __init__(self, dut, parameters, phase=0.0, vcp=None, vcz=None):
        if not 0 <= phase < 1:
            raise edge.ModelError(f"the reference phase must lie in 0 to 1 of a period, not {phase}")
        self.dut = dut
        self.parameters = parameters
        self.unknown_reads = 0
        self.loop = edge.Loop(parameters, edge.Controls(bias_en=0, nsel=1), vcp, vcz, phase=4.0,
                              reference_start=1e-9 + phase * parameters.tref)
        self.task = None
        dut.ref_clk.value = 0
        dut.tap.value = 0
        dut.phase_err.value = 0

    def start(self):
        self.task = cocotb.start_soon(self.run())
        return self.task

    def _read(self, name):
        value = getattr(self.dut, name).value
        try:
            return int(value)
        except ValueError:
            self.unknown_reads += 1
            return 0

    async def run(self):
        while True:
            time, kind = self.loop.upcoming()
            target = round(time * 1e12)
            now = round(get_sim_time("ps"))
            if target > now:
                await Timer(target - now, "ps")
            if kind == "sample":
                for name in CONTROLS:
                    setattr(self.loop.controls, name, self._read(name))
            elif kind == "tap_fall":
                self.loop.controls.fb_tc = self._read("fb_tc")
            event = self.loop.advance()
            if event.pin is not None:
                getattr(self.dut, event.pin).value = event.level

    # hooks

    def stop_reference(self):
        self.loop.stop_reference()

    def scale_band(self, factor, band=None):
        for b in range(8) if band is None else [band]:
            self.loop.scale[b] *= factor

    def drift(self, factor, duration, band=None):
        self.loop.drift(factor, duration, band)

    @property
    def gain(self):
        return self.loop.gain

    @gain.setter
    def gain(self, value):
        if not (math.isfinite(value) and value > 0):
            raise edge.ModelError(f"a loop gain factor must be positive, not {value}")
        self.loop.gain = value

    @property
    def mismatch(self):
        return self.loop.mismatch

    @mismatch.setter
    def mismatch(self, value):
        if not (math.isfinite(value) and abs(value) < 2):
            raise edge.ModelError(f"a net mismatch must lie inside -2 to 2, not {value}")
        self.loop.mismatch = value

    def frequency_error(self, share):
        self.loop.frequency_error(share)

    def supply_step(self, delta_v):
        self.loop.supply_step(delta_v, at=max(self.loop.t, get_sim_time("ps") * 1e-12))

    @property
    def clk_out_edges(self):
        return self.loop.clk_out_edges

    def phase_errors(self):
        return self.loop.phase_errors()
