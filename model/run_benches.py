#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_report import ReportError, read_case, read_reset  # noqa: E402

SOURCES = ["model/lmq_model.sv", "rtl/lmq_sar.sv"]

MODEL_CASES = [
    "open_loop", "closed_loop", "lock_2g", "lock_4g", "lock_6g", "no_lo", "lo_1g5", "lo_7g",
    "enable_cal", "enable_lock", "trim_ends", "trim_sweep", "clock_stopped",
]
SAR_CASES = ["trim_codes", "trim_ends", "timing", "restart_timeout", "restart_no_lo", "sequence"]
RESET_POINTS = [
    "start", "before_first_edge", "after_first_edge", "en_high", "first_edge", "second_edge",
    "third_edge", "en_high_120ns",
]

# two at a time, because other work shares the machine
WORKERS = 2


def compile_bench(bench, out, corner=None):
    image = out / (Path(bench).stem + ".vvp")
    log = out / (Path(bench).stem + ".compile.log")
    command = ["iverilog", "-g2012", "-I", "model", "-o", str(image), *SOURCES, bench]
    if corner:
        command[2:2] = ["-I", corner, "-DLMQ_CORNER"]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReportError(f"iverilog failed on {bench}, see {log}:\n{result.stdout}{result.stderr}")
    return image


def run_case(image, name, out):
    log = out / f"{image.stem}.{name}.log"
    result = subprocess.run(["vvp", "-n", str(image), f"+case={name}"], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReportError(f"case {name} stopped with exit code {result.returncode}, see {log}")
    return result.stdout


def run_cases(image, names, out):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        texts = list(pool.map(lambda name: run_case(image, name, out), names))
    return dict(zip(names, texts))


def model_test(out, corner):
    image = compile_bench("model/lmq_model_tb.sv", out, corner)
    passed, failed = 0, 0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_case, image, name, out) for name in MODEL_CASES}
    for name in MODEL_CASES:
        try:
            text = futures[name].result()
            checks, failures = read_case(text, name)
        except ReportError as error:
            print(f"{name:15s} error: {error}")
            failed += 1
            continue
        for line in text.splitlines():
            if line.startswith(("fail ", "note ")):
                print("    " + line)
        print(f"{name:15s} checks {checks:4d} failures {failures}")
        if failures:
            failed += 1
        else:
            passed += 1
    print(f"model-test: {passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


def netlist_binds_rtl(path):
    """The SAR under sign-off is rtl/lmq_sar.sv reached through d_cosim; refuse any other netlist."""
    text = read_netlist(path)
    if ".subckt lmq_sar " not in text or "lmq_sar_logic" not in text:
        raise ReportError(f"{path} holds no lmq_sar bound to the lmq_sar_logic co-simulation")


def read_netlist(path):
    if not path:
        raise ReportError("SIGNOFF_NETLIST is not set, so the netlist under sign-off is unknown")
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def sar_bench(out, netlist):
    netlist_binds_rtl(netlist)
    sar_image = compile_bench("model/lmq_sar_tb.sv", out)
    reset_image = compile_bench("model/lmq_sar_reset_tb.sv", out)
    texts = run_cases(sar_image, SAR_CASES, out)
    total = 0
    for name in SAR_CASES:
        checks, failures = read_case(texts[name], name)
        for line in texts[name].splitlines():
            if line.startswith("fail "):
                print(line, file=sys.stderr)
        total += failures
    reset_text = run_case(reset_image, "reset", out)
    unknown = read_reset(reset_text, RESET_POINTS)
    print(f"failures = {total}")
    print(f"unknown_outputs = {sum(unknown.values())}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model-test", "sar"])
    parser.add_argument("--out", help="work folder, by default $SIGNOFF_DIR or build/model")
    parser.add_argument("--corner", help="folder of a generated lmq_corner.svh for model-test")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", "netlist/lmq_sar.spice"))
    args = parser.parse_args()
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or "build/model")
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.bench == "model-test":
            return model_test(out, args.corner)
        return sar_bench(out, args.netlist)
    except (ReportError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
