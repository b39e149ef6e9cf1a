# ----------------------------------------------------------------------------
# __main__.py  Entry point of python -m onqrit
# ----------------------------------------------------------------------------
import sys

from onqrit.cli import main

sys.exit(main())
