import re
import shutil
from pathlib import Path

import pytest

from hasvel import firmware

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return firmware.build(tmp_path_factory.mktemp("firmware"))


class Registers:
    """Scripted register file. STATUS reads return the script in turn and then repeat its last entry."""

    def __init__(self, script, band=0x3, trim=64):
        self.script = list(script)
        self.values = {firmware.BAND: band, firmware.TRIM: trim, firmware.CTRL: 0}
        self.accesses = []
        self.waited = 0

    def read(self, address):
        self.accesses.append(("read", address))
        if address == firmware.STATUS:
            return self.script.pop(0) if len(self.script) > 1 else self.script[0]
        return self.values[address]

    def write(self, address, value):
        self.accesses.append(("write", address, value))
        self.values[address] = value

    def delay(self, microseconds):
        self.waited += microseconds

    def status_reads(self):
        return sum(1 for access in self.accesses if access == ("read", firmware.STATUS))


def open_firmware(library, registers):
    return firmware.Firmware(library, registers.read, registers.write, registers.delay)


# START

def test_start_locks_after_the_search(library):
    registers = Registers([0x10, 0x20, 0x30, 0x41])
    result, status = open_firmware(library, registers).start(14, relock=True, timeout_us=50)
    assert result == firmware.OK
    assert status["locked"] == 1 and status["state"] == 4 and status["band"] == 3 and status["trim"] == 64
    writes = [access for access in registers.accesses if access[0] == "write"]
    assert writes == [("write", firmware.STATUS, 0x02), ("write", firmware.CTRL, 0x01 | 2 << 1 | 0x08)]
    assert registers.waited == 3


@pytest.mark.parametrize("n, relock, ctrl", [(12, False, 0x01), (13, False, 0x03), (14, True, 0x0D), (15, True, 0x0F)])
def test_start_writes_n_and_relock(library, n, relock, ctrl):
    registers = Registers([0x41])
    assert open_firmware(library, registers).start(n, relock=relock)[0] == firmware.OK
    assert registers.values[firmware.CTRL] == ctrl


def test_band_failure_and_time_out_have_their_own_codes(library):
    assert len({firmware.OK, firmware.ERROR_ARGUMENT, firmware.ERROR_BAND, firmware.ERROR_TIMEOUT}) == 4
    assert min(firmware.ERROR_ARGUMENT, firmware.ERROR_BAND, firmware.ERROR_TIMEOUT) < 0

    registers = Registers([0x10, 0x10, 0x54])
    result, status = open_firmware(library, registers).start(15, timeout_us=50)
    assert result == firmware.ERROR_BAND and status["band_fail"] == 1 and status["state"] == 5
    assert registers.waited == 2

    registers = Registers([0x30])
    result, status = open_firmware(library, registers).start(12, timeout_us=10)
    assert result == firmware.ERROR_TIMEOUT and status["locked"] == 0
    assert registers.waited == 10 and registers.status_reads() == 11


def test_band_failure_wins_over_a_lock_bit(library):
    registers = Registers([0x55])
    assert open_firmware(library, registers).start(13)[0] == firmware.ERROR_BAND


@pytest.mark.parametrize("n", [0, 11, 16, 750])
def test_start_refuses_an_n_out_of_range_without_touching_the_bus(library, n):
    registers = Registers([0x41])
    assert open_firmware(library, registers).start(n)[0] == firmware.ERROR_ARGUMENT
    assert registers.accesses == []


# STATUS AND CONTROL

def test_status_fields(library):
    registers = Registers([0x4B], band=0x1A, trim=0xFF)
    result, status = open_firmware(library, registers).read_status()
    assert result == firmware.OK
    assert status == {"locked": 1, "loss_of_lock": 1, "band_fail": 0, "trim_limit": 1, "state": 4, "band": 0xA,
                      "trim": 0x7F}


def test_clear_and_stop(library):
    registers = Registers([0x41])
    code = open_firmware(library, registers)
    assert code.clear_loss_of_lock() == firmware.OK and code.stop() == firmware.OK
    assert registers.accesses == [("write", firmware.STATUS, 0x02), ("write", firmware.CTRL, 0x00)]


def test_wait_lock_alone(library):
    registers = Registers([0x30, 0x30, 0x41])
    result, status = open_firmware(library, registers).wait_lock(timeout_us=5)
    assert result == firmware.OK and registers.waited == 2
    assert not [access for access in registers.accesses if access[0] == "write"]


def test_a_failing_callback_is_raised(library):
    def broken(address):
        raise OSError("bus fault")

    registers = Registers([0x41])
    code = firmware.Firmware(library, broken, registers.write, registers.delay)
    with pytest.raises(RuntimeError, match="callback"):
        code.start(14)


# REGISTER MAP AGAINST THE RTL

def test_register_map_matches_the_rtl():
    rtl = (ROOT / "rtl" / "hasvel_regs.sv").read_text()
    header = (ROOT / "firmware" / "hasvel.h").read_text()
    addresses = dict(re.findall(r"localparam logic \[1:0\] ADDR_(\w+)\s*=\s*2'd(\d)", rtl))
    defines = dict(re.findall(r"#define HASVEL_(CTRL|STATUS|BAND|TRIM)\s+0x(\w+)u", header))
    assert set(addresses) == {"CTRL", "STATUS", "BAND", "TRIM"}
    assert {name: int(value, 16) for name, value in defines.items()} == {name: int(value) for name, value in
                                                                         addresses.items()}
    assert re.search(r"ADDR_STATUS:\s*prdata = \{state, trim_limit, band_fail, loss_of_lock, locked\};", rtl)
    assert re.search(r"ADDR_CTRL:\s*prdata = \{4'd0, relock, nsel, enable\};", rtl)


# BUILD

def test_build_without_a_compiler_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="g\\+\\+"):
        firmware.build(tmp_path)


def test_build_of_a_broken_source_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.c"
    broken.write_text("int hasvel_start(void) { return }\n")
    monkeypatch.setattr(firmware, "SOURCE", broken)
    with pytest.raises(RuntimeError, match="g\\+\\+ failed"):
        firmware.build(tmp_path / "out")
