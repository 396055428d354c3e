#!/usr/bin/env python3
# ------------------------------------------------------------------
# budget.py : command stopped at its time budget, every tool reaped
# ------------------------------------------------------------------
import ctypes
import math
import os
import signal
import subprocess
import sys
import time

PR_SET_CHILD_SUBREAPER = 36
STOPPED = 124
GRACE_SECONDS = 10.0
POLL_SECONDS = 0.2


class BudgetError(Exception):
    pass


def minutes(word):
    try:
        value = float(word)
    except ValueError:
        raise BudgetError(f"budget {word!r} is not a number of minutes")
    if not math.isfinite(value) or value <= 0:
        raise BudgetError(f"budget {word!r} is not a positive number of minutes")
    return value


# A tool whose parent dies is handed to the nearest subreaper instead of init, so its CPU time
# is counted here when it is reaped, and a stopped flow leaves no tool running.
def become_subreaper():
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0) != 0:
        raise BudgetError(f"prctl failed ({os.strerror(ctypes.get_errno())})")


def descendants():
    parents = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as file:
                fields = file.read().rsplit(")", 1)[1].split()
        except OSError:
            continue
        parents.setdefault(int(fields[1]), []).append(int(entry))
    found = []
    waiting = [os.getpid()]
    while waiting:
        for child in parents.get(waiting.pop(), []):
            found.append(child)
            waiting.append(child)
    return found


def signal_all(number):
    for pid in descendants():
        try:
            os.kill(pid, number)
        except ProcessLookupError:
            pass


def reap(main, status):
    """Reaps every child that has ended, and returns the main command's status once it has."""
    while True:
        try:
            pid, code = os.waitpid(-1, os.WNOHANG)
        except ChildProcessError:
            return status
        if pid == 0:
            return status
        if pid == main:
            status = os.waitstatus_to_exitcode(code)


# A signal to this script stops the command as its budget would, because the command runs in
# a session of its own and would outlive it.
interrupted = []


def interrupt(number, frame):
    interrupted.append(number)


def run(budget, command):
    become_subreaper()
    for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(number, interrupt)
    deadline = time.monotonic() + 60 * budget
    main = subprocess.Popen(command, start_new_session=True).pid
    status = None
    while status is None and time.monotonic() < deadline and not interrupted:
        time.sleep(POLL_SECONDS)
        status = reap(main, status)
    stopped = status is None

    # Tools left behind by the command, or the whole flow at the budget
    if interrupted:
        print(f"budget.py: stopped by signal {interrupted[0]}", file=sys.stderr)
    elif stopped:
        print(f"budget.py: stopped after its budget of {budget:g} minutes", file=sys.stderr)
    signal_all(signal.SIGTERM)
    grace = time.monotonic() + GRACE_SECONDS
    while descendants() and time.monotonic() < grace:
        time.sleep(POLL_SECONDS)
        status = reap(main, status)
    while descendants():
        signal_all(signal.SIGKILL)
        time.sleep(POLL_SECONDS)
        status = reap(main, status)
    status = reap(main, status)
    return STOPPED if stopped else status


def main(arguments):
    if len(arguments) < 3 or arguments[1] != "--":
        print("usage: budget.py MINUTES -- COMMAND [ARGUMENT...]", file=sys.stderr)
        return 2
    try:
        return run(minutes(arguments[0]), arguments[2:])
    except (BudgetError, OSError) as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
