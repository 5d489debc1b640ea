"""Append the printed results of a long noisy run to the record, failures included."""

import datetime
import os
import subprocess
import sys


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def corner_text(folder, corner):
    path = os.path.join(folder, "spec", "rx_noise", corner, "command.log")
    if not os.path.isfile(path):
        return f"No output was written at {corner}."
    with open(path) as stream:
        return stream.read().strip() or f"The run at {corner} printed nothing."


def main():
    if sys.argv[1:] == ["--commit"]:
        print(commit())
        return 0
    folder, status, zeros, ones = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4]
    corners = sys.argv[5].split(",")
    # The commit is taken when the run starts, because the tree can move during a long run.
    started = sys.argv[6] if len(sys.argv) > 6 else commit()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"## {stamp}, commit {started}", "",
             f"Long run of rx_noise with {zeros} silent bits and {ones} 1s at {', '.join(corners)}. "
             f"signoff sim exited with {status}.", ""]
    for corner in corners:
        lines += [f"### {corner}", "", "```", corner_text(folder, corner), "```", ""]
    sys.stdout.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
