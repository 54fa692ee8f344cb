"""Command-line entry."""

from simdeltaclock.cli import main

raise SystemExit(main())
