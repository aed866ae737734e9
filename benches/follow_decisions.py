"""Honlo calibration progress"""

import re
import subprocess
import sys
import time
from pathlib import Path

DECISION = re.compile(r"decision (?:\d+|final) cycle \d+ count \d+ code \d+(?: done 1 fail \d)?")
POLL_S = 5


def main():
    if len(sys.argv) < 3:
        print("follow_decisions: say the run log to follow, then the command that writes it", file=sys.stderr)
        return 2
    log, command = Path(sys.argv[1]), sys.argv[2:]

    # Start the run and print each new decision line of its log
    print(f"follow_decisions: running {' '.join(command)}; each search decision is printed as it is made", flush=True)
    process = subprocess.Popen(command)
    printed = 0
    while True:
        finished = process.poll() is not None
        if log.exists():
            found = DECISION.findall(log.read_text(errors="replace"))
            for line in found[printed:]:
                print(line, flush=True)
            printed = max(printed, len(found))
        if finished:
            break
        time.sleep(POLL_S)
    if printed == 0:
        print(f"follow_decisions: {log} holds no decision", file=sys.stderr)
        return 1
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
