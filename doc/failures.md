# Design failures

No block has failed in simulation yet: the first cut is still being written.
