"""Print a bench's log as it grows beside the command that runs it (`make lane`)."""
import os
import re
import select
import signal
import subprocess
import sys
import time

FIGURE = re.compile(rb"^\s*[A-Za-z_][\w.]*\s*=")


class Follower:
    """The new whole lines of a log that is written after `since_ns`."""

    def __init__(self, log, since_ns, write):
        self.log, self.since, self.write = log, since_ns, write
        self.stream, self.rest = None, b""

    def poll(self, partial=False):
        """Print the lines added since the last poll; with partial, also an unfinished last line."""
        if self.stream is None:
            # an older log is the last run's, until the tool empties the run folder
            try:
                if os.stat(self.log).st_mtime_ns < self.since:
                    return
                self.stream = open(self.log, "rb")
            except FileNotFoundError:
                return
        lines = (self.rest + self.stream.read()).split(b"\n")
        self.rest = lines.pop()
        if partial and self.rest:
            lines.append(self.rest)
            self.rest = b""
        for line in lines:
            if line.strip() and not FIGURE.match(line):
                self.write(line.rstrip(b"\r"))


def main(argv):
    if len(argv) < 3 or argv[1] != "--":
        sys.exit("usage: follow.py LOG -- COMMAND ...")
    start = time.time_ns()
    out = sys.stdout.buffer

    def stamped(line):
        minutes, seconds = divmod(int((time.time_ns() - start) / 1e9), 60)
        out.write(b"%3d:%02d  " % (minutes, seconds) + line + b"\n")
        out.flush()

    follower = Follower(argv[0], start, stamped)
    process = subprocess.Popen(argv[2:], stdout=subprocess.PIPE)
    # Ctrl-C reaches the command too; its exit ends this loop
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    pipe = process.stdout.fileno()
    while True:
        ready = select.select([pipe], [], [], 1.0)[0]
        if not ready:
            follower.poll()
            continue
        # the bench's lines first: the command prints once its runs end
        follower.poll(partial=True)
        chunk = os.read(pipe, 65536)
        if not chunk:
            break
        out.write(chunk)
        out.flush()
    code = process.wait()
    return code if code >= 0 else 128 - code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
