# Design failures

No block has been simulated to a failure yet.
