# Design failures

Each entry is a failure met while the circuit was designed, with its cause and its fix.

