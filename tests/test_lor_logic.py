import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
T_REF = 4000                          # ps
ARM, ARM_HIGH = 100, 350
FIRST = 835
INJECTIONS = [FIRST + k * T_REF for k in range(4)]
STRAY = INJECTIONS[-1] + 3.5 * T_REF
BACK = INJECTIONS[-1] + 4.25 * T_REF
STOP = int(BACK + 2 * T_REF)

OUTPUTS = ([f"band{i}" for i in range(5)] + [f"fine{i}" for i in range(8)] + [f"str{i}" for i in range(4)]
           + ["inj_en"] + [f"seld{k}" for k in range(8)]
           + ["ref_en", "clk_div", "lock", "lol", "lor", "freq_err", "cal_fail", "test_done", "test_pass"])

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")


def bench_text():
    pulses = [(ARM, ARM_HIGH)] + [(rise, T_REF // 2) for rise in INJECTIONS + [STRAY, BACK]]
    reference = "\n".join(f"    #({rise} - $time) refb = 1; #({high}) refb = 0;" for rise, high in pulses)
    ports = ",\n".join(["    .refb(refb), .rst_n(rst_n), .enable(enable), .pre1(pre1), .spre0(1'b0), .spre1(1'b0)"]
                       + [f"    .snap{k}(1'b0)" for k in range(8)]
                       + [f"    .{name}({name})" for name in OUTPUTS])
    return f"""`timescale 1ps/1ps
module lor_logic_bench;
  logic refb = 0, rst_n = 1, enable = 0, pre1 = 0;
  logic {", ".join(OUTPUTS)};

  loop_logic dut (
{ports}
  );

  always #500 pre1 = !pre1;

  initial begin
    #60 rst_n = 0;
    #260 rst_n = 1;
  end

  initial #200 enable = 1;

  initial begin
{reference}
  end

  always @({{band4, band3, band2, band1, band0}})
    $display("band %0t %0d", $time, {{band4, band3, band2, band1, band0}});
  always @(posedge lor) $display("lor %0t", $time);
  always @(posedge inj_en) $display("inj_en %0t", $time);
  always @(negedge inj_en) $display("inj_off %0t", $time);

  initial #{STOP} $finish;
endmodule
"""


def run_bench(tmp_path, patch=None):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if patch is not None:
        (tmp_path / "rtl").mkdir()
        shutil.copy(ROOT / "rtl/sequencer.sv", tmp_path / "rtl/sequencer.sv")
        subprocess.run(["git", "apply", str(ROOT / "tests/faults" / patch)], cwd=tmp_path, check=True)
        sources = [tmp_path / "rtl/sequencer.sv" if path.name == "sequencer.sv" else path for path in sources]
    bench = tmp_path / "lor_logic_bench.sv"
    bench.write_text(bench_text())
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "lor_logic_bench"]
                   + [str(path) for path in sources] + [str(ROOT / "benches/loop_logic.sv"), str(bench)],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(image), "+band=9", "+fine=181", "+str=3", "+manual=1",
                             "+track=1", "+pointer=0", "+fcw=1048576", "+write_band=10"],
                            check=True, capture_output=True, text=True).stdout
    events = {"band": [], "lor": [], "inj_en": [], "inj_off": []}
    for line in output.splitlines():
        words = line.split()
        if words and words[0] in events:
            events[words[0]].append(tuple(int(word) for word in words[1:]))
    return events


def test_write_waits_for_the_hold(tmp_path):
    events = run_bench(tmp_path)
    flags = [time for (time,) in events["lor"]]
    assert len(flags) == 1 and INJECTIONS[-1] < flags[0] < STRAY
    assert [band for _, band in events["band"]] == [9]
    assert [time for (time,) in events["inj_en"]] == [pytest.approx(ARM + ARM_HIGH, abs=50)]
    # the hold drops injection at the flag itself
    assert [time for (time,) in events["inj_off"] if time > 0] == [pytest.approx(flags[0], abs=50)]


def test_codes_hold_bug_shows_on_the_stray_edge(tmp_path):
    events = run_bench(tmp_path, "codes_hold.patch")
    changes = [(time, band) for time, band in events["band"] if time > 0]
    # the write reaches the reference domain on the stray edge and the band loads as it falls
    assert changes == [(int(STRAY + T_REF // 2), 10)]


def test_hold_gate_bug_leaves_injection_on_for_the_stray_edge(tmp_path):
    events = run_bench(tmp_path, "hold_gate.patch")
    assert [time for (time,) in events["inj_off"] if time > 0] == [pytest.approx(STRAY + T_REF // 2, abs=50)]
    assert [band for _, band in events["band"]] == [9]
