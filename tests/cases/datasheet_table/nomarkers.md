# Demo

No markers here.
