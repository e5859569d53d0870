"""python -m char: see char/driver.py."""
import sys

from .driver import main

sys.exit(main())
