import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

RTL = Path(__file__).resolve().parents[1] / "rtl"
SOURCES = ("prbs.sv", "gearbox.sv")
RUN_LIMIT_S = 120

BENCH = """\
module planes_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        load;
  logic        word_clk;
  logic [31:0] word;
  logic [7:0]  planes;
  integer      cycles;

  prbs u_prbs (.clk(clk), .rst_n(rst_n), .load(load), .prbs31(1'b0), .word(word));
  gearbox u_gearbox (.clk(clk), .rst_n(rst_n), .word(word), .load(load), .word_clk(word_clk), .planes(planes));

  always #250 clk = ~clk;

  // planes are read between edges, from the first cycle after the first load
  initial begin
    if (!$value$plusargs("cycles=%d", cycles))
      $fatal(1, "no cycle count");
    #1100 rst_n = 1'b1;
    do @(posedge clk); while (!load);
    repeat (cycles) begin
      @(negedge clk);
      $display("planes %b", planes);
    end
    $finish;
  end

endmodule
"""


def record(folder, cycles):
    """Planes of the gearbox RTL fed by its PRBS-7 generator, one row a clk2g cycle.

    Row k, column j is plane j in the k-th cycle after the first load, which is
    serial bit 8k + j of the stream.
    """
    if not isinstance(cycles, (int, np.integer)) or isinstance(cycles, bool) or cycles < 1:
        raise ValueError(f"cycle count must be a positive integer, not {cycles!r}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    for name in SOURCES:
        if not (RTL / name).is_file():
            raise FileNotFoundError(f"RTL source {RTL / name} is missing")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "planes_tb.sv").write_text(BENCH)

    # the RTL carries no timescale, so the command file gives one to every module
    sources = [str(RTL / name) for name in SOURCES] + ["planes_tb.sv"]
    (folder / "planes.f").write_text("\n".join(["+timescale+1ps/1ps", *sources]) + "\n")

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "planes.vvp", "-c", "planes.f"],
                           cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    if build.returncode or build.stdout.strip() or build.stderr.strip():
        raise RuntimeError(f"iverilog failed or warned:\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", "planes.vvp", f"+cycles={int(cycles)}"],
                         cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    (folder / "planes.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise RuntimeError(f"vvp failed:\n{run.stdout}{run.stderr}")

    rows = re.findall(r"^planes (\S+)$", run.stdout, re.MULTILINE)
    if len(rows) != cycles:
        raise RuntimeError(f"the bench gave {len(rows)} cycles of planes, not {cycles}")
    if any(not re.fullmatch(r"[01]{8}", row) for row in rows):
        raise RuntimeError("the planes hold an unknown bit")

    # %b prints plane 7 first
    return np.array([[int(bit) for bit in reversed(row)] for row in rows], dtype=np.uint8)
