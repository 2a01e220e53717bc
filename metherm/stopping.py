"""Stopping a run: Ctrl-C or SIGTERM ends every process that a metherm command started, and nothing unfinished is kept.

The command's own process turns SIGINT and SIGTERM into Interrupted, which ends its pools (their workers die at once)
and is then passed on as the same signal, so that make and the shell see how it ended. A worker leaves the choice to
the command and dies with it, and each ngspice session dies with the worker that started it. An interrupted transient
is an error of its session (metherm.ngspice), never a verdict, and a cache entry is written only for a finished part,
whole and by a rename (metherm.store), so a stopped run caches nothing of what it had not finished.
"""
import ctypes
import os
import signal

PR_SET_PDEATHSIG = 1  # prctl option: the signal that this process gets when its parent thread ends
SIGNALS = (signal.SIGINT, signal.SIGTERM)


class Interrupted(BaseException):
    """SIGINT or SIGTERM reached the command. A BaseException, so that no handler of failures takes it for one."""

    def __init__(self, signal_number):
        super().__init__(signal.Signals(signal_number).name)
        self.signal_number = signal_number


def die_with_parent(signal_number):
    """Ask the kernel for signal_number when the parent of this process ends (Linux)."""
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, int(signal_number), 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")


def _interrupt(signal_number, frame):
    raise Interrupted(signal_number)


def command():
    """In the command's process: SIGINT and SIGTERM raise Interrupted, even where a shell started it in the background
    with SIGINT ignored, and SIGTERM comes when the process that started it ends (a make recipe's shell)."""
    for number in SIGNALS:
        signal.signal(number, _interrupt)
    die_with_parent(signal.SIGTERM)


def worker():
    """Initializer of a pool worker: the command decides on SIGINT, SIGTERM ends the worker at once, and so does the
    end of the command."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    die_with_parent(signal.SIGTERM)


def session():
    """Run in an ngspice process between fork and exec: it is killed when the process that started it ends."""
    die_with_parent(signal.SIGKILL)


def pass_on(interrupted):
    """End this process by the signal that interrupted it, after its pools have ended."""
    signal.signal(interrupted.signal_number, signal.SIG_DFL)
    os.kill(os.getpid(), interrupted.signal_number)
