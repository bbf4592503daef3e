"""Register bus of the logic"""

from cocotb.triggers import FallingEdge, First


class BusError(Exception):
    """The logic refused a bus access."""


class Bus:
    """Synchronous 8-bit bus on lclk, driven between rising edges."""

    def __init__(self, dut, driver=None):
        self.dut = dut
        self.driver = driver

    async def cycle(self):
        """Wait for the next falling edge of lclk."""
        # Give up when the clock's driver has failed, which would otherwise wait for ever
        if self.driver is None:
            await FallingEdge(self.dut.lclk)
            return
        await First(FallingEdge(self.dut.lclk), self.driver.failed.wait())
        if self.driver.error is not None:
            raise self.driver.error

    def idle(self):
        self.dut.bus_addr.value = 0
        self.dut.bus_wdata.value = 0
        self.dut.bus_write.value = 0
        self.dut.bus_read.value = 0

    async def write(self, address, data):
        await self.cycle()
        self.dut.bus_addr.value = address
        self.dut.bus_wdata.value = data
        self.dut.bus_write.value = 1
        await self.cycle()
        self.dut.bus_write.value = 0
        if self.dut.bus_error.value != 0:
            raise BusError(f"write of 0x{data:02x} to 0x{address:02x} refused")

    async def read(self, address):
        await self.cycle()
        self.dut.bus_addr.value = address
        self.dut.bus_read.value = 1

        # Take the data in the cycle after the read strobe
        await self.cycle()
        self.dut.bus_read.value = 0
        data = self.dut.bus_rdata.value
        if not data.is_resolvable:
            raise BusError(f"read of 0x{address:02x} returned {data}")
        return int(data)

    async def try_write(self, address, data):
        """A write that reports a refusal instead of raising; True when the logic accepted it."""
        await self.cycle()
        self.dut.bus_addr.value = address
        self.dut.bus_wdata.value = data
        self.dut.bus_write.value = 1
        await self.cycle()
        self.dut.bus_write.value = 0
        return self.dut.bus_error.value == 0
