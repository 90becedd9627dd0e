#!/usr/bin/env python3
"""CPU time of the channel bench per frame, and wall time of the whole CI run."""
import os
import subprocess
import sys
import time

CONFIG = "signoff/nep_monitor_adc.toml"
SIMULATED_US = 7.32  # the channel deck's transient: power-up and reset lead-in, then seven 1 us frames


def per_frame(cpu_seconds):
    """CPU seconds per 1 us frame from the channel run's total."""
    if cpu_seconds <= 0:
        raise ValueError(f"no CPU time measured ({cpu_seconds} s)")
    return cpu_seconds / SIMULATED_US


def start(corner):
    log = open(f"build/cputime_{corner}.log", "w")
    command = ["signoff", "sim", CONFIG, "channel", "--corner", corner, "--out", f"build/cputime/{corner}"]
    print(f"cputime: starting {' '.join(command)}", flush=True)
    return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)


def simulated(corner, path):
    """True when a channel log holds the figure line of that corner."""
    with open(path) as log:
        return any(line.startswith(f"channel {corner}:") and "fit_error_lsb=" in line for line in log)


def frames():
    # Run tt and slow side by side, one ngspice thread each
    children = [start(corner) for corner in ("tt", "slow")]
    running = {child.pid: corner for child, corner in zip(children, ("tt", "slow"))}
    results = {}
    while running:
        pid, status, usage = os.wait4(-1, 0)
        corner = running.pop(pid)
        # A missed row also exits non-zero, so judge the run by its figures
        if not simulated(corner, f"build/cputime_{corner}.log"):
            for child in children:
                if child.pid in running:
                    child.kill()
            sys.exit(f"cputime: channel at {corner} printed no figures, see build/cputime_{corner}.log")
        results[corner] = usage.ru_utime + usage.ru_stime
    lines = []
    for corner in ("tt", "slow"):
        total = results[corner]
        lines.append(f"channel_cpu_s_{corner} = {total:.1f}")
        lines.append(f"frame_cpu_s_{corner} = {per_frame(total):.1f}")
    return lines


def whole_test():
    print("cputime: timing .ci/run", flush=True)
    begin = time.monotonic()
    with open("build/citime.log", "w") as log:
        result = subprocess.run(["bash", ".ci/run"], stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - begin) / 60
    if result.returncode != 0:
        sys.exit("cputime: .ci/run failed, see build/citime.log")
    return [f"ci_wall_min = {minutes:.1f}", f"cores = {os.cpu_count()}"]


def main():
    os.makedirs("build", exist_ok=True)
    lines = whole_test() if sys.argv[1:] == ["--test"] else frames()
    for line in lines:
        print(line)
    name = "build/citime.txt" if sys.argv[1:] == ["--test"] else "build/cputime.txt"
    with open(name, "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
