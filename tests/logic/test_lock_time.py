import cocotb

from calibration import start, until_locked
from harness import load_params, record

N = 30


@cocotb.test()
async def lock_time(dut):
    loop, watch = await start(dut, load_params("lock"), N)
    locked = await until_locked(loop)
    assert locked is not None, "no lock at N = 30"
    record("lock_time", lock_time_us=(locked - watch.passes[0].start) * loop.params.period * 1e6,
           band=watch.passes[0].band, code=watch.passes[0].code, cal_fail=watch.passes[0].cal_fail)
