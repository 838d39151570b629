Design failures
===============

Each failure met while the first loop was built, with its cause and fix.

