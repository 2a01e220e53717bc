import sys

from . import stopping
from .cli import main

# As a command, Ctrl-C and SIGTERM stop the run (metherm.stopping); a test that calls main keeps its own handlers.
stopping.command()
sys.exit(main())
