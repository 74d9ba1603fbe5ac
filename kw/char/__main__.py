import sys

from kw.char import main

sys.exit(main())
