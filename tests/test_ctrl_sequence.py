"""The test sequence of rtl/twiga_ctrl.sv in Icarus: the lines at each strobe, the failing code and the timing."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "twiga_ctrl.sv"

# Drives TEST high at 40 ns and answers every strobe with a pass, up to strobe FAILAT; that one and
# every later one fail (FAILAT 0: none).
# It prints one line for each strobe, each TRK and AZ fall, and DONE.
BENCH = """
`timescale 1ns/1ps
module bench;
  logic clk = 0, rst_n = 0, test = 0, clo = 1, chi = 0;
  logic [1:0] gain = 2'd1;
  wire [2:0] s, b;
  wire zero, trk, az, strb, pass, done;
  wire [1:0] fail_code;
  integer strobes = 0, failat = 0;
  twiga_ctrl dut (.*);
  always #5 clk = ~clk;
  initial begin
    void'($value$plusargs("failat=%d", failat));
    #20 rst_n = 1;
    #15 $display("normal s=%b b=%b", s, b);
    #5 test = 1;
    #2500 $display("end pass=%0d fail_code=%0d done=%0d", pass, fail_code, done);
    $finish;
  end
  always @(posedge strb) begin
    strobes = strobes + 1;
    $display("strobe %0d at %0d s=%b b=%b zero=%b", strobes, $time, s, b, zero);
  end
  always @(negedge strb) begin
    chi = (failat != 0 && strobes >= failat);
  end
  always @(negedge trk) begin
    $display("trk fall at %0d", $time);
    if ($time > 0) $display("hold s=%b b=%b", s, b);
  end
  always @(negedge az) $display("az fall at %0d", $time);
  always @(posedge done) $display("done at %0d", $time);
endmodule
"""


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the sequencer test")
    folder = tmp_path_factory.mktemp("ctrl")
    (folder / "bench.sv").write_text(BENCH)
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "bench.vvp"),
                            str(folder / "bench.sv"), str(RTL)], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return folder / "bench.vvp"


def run(program, failat=0):
    done = subprocess.run(["vvp", "-n", str(program), f"+failat={failat}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout.splitlines()


def times(lines, prefix):
    return [int(line.split(" at ")[1].split()[0]) for line in lines if line.startswith(prefix)]


def test_lines_at_each_strobe(program):
    lines = run(program)
    strobes = [line.split(" s=")[1] for line in lines if line.startswith("strobe")]
    assert strobes == [
        "111 b=111 zero=0",  # code 0 against the zero level
        "011 b=111 zero=0",  # steering to code 1, bank at code 0
        "001 b=011 zero=0",
        "000 b=001 zero=0",
        "000 b=000 zero=0",  # bank unit 2 removed, steering at code 3
        "000 b=000 zero=0",  # unit 1
        "000 b=000 zero=0",  # unit 0
    ]
    assert "end pass=1 fail_code=0 done=1" in lines


def test_each_bank_unit_is_held_alone(program):
    lines = run(program)
    # the bank lines while each of the last three holds is taken
    held = [line.split(" b=")[1] for line in lines if line.startswith("hold")][-3:]
    assert held == ["100", "010", "001"]


def test_normal_mode_follows_gain(program):
    assert "normal s=011 b=011" in run(program)


@pytest.mark.parametrize("failat, code", [(1, 0), (2, 1), (4, 3), (5, 1), (6, 2), (7, 3)])
def test_first_failing_code(program, failat, code):
    assert f"end pass=0 fail_code={code} done=1" in run(program, failat)


def test_auto_zero_falls_a_clock_before_each_hold(program):
    lines = run(program)
    # the first fall of each is the reset, from unknown to low
    holds, zeros = times(lines, "trk fall")[1:], times(lines, "az fall")[1:]
    assert len(holds) == 7
    assert [hold - zero for hold, zero in zip(holds, zeros)] == [10] * 7


SEQUENCE_NS = 800  # from TEST high to DONE


def test_done_after_the_last_strobe_and_within_the_sequence_budget(program):
    # the bench raises TEST at 40 ns
    lines = run(program)
    last, done = times(lines, "strobe")[-1], times(lines, "done")[0]
    assert last < done <= 40 + SEQUENCE_NS
