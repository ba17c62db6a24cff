# Dapra design failures

Each entry records a failure met during design, its cause and its fix.

