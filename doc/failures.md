# Design failures

No design work has been simulated yet, so no failure is recorded.
