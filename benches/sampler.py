#!/usr/bin/env python3
import sys
from pathlib import Path

# the project's own package first, so that a fault copy runs its own code
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazshapesizer.benches.sampler import main  # noqa: E402

sys.exit(main())
