Design failures
===============

Each failure met while the circuit was designed is kept here with its cause and its fix, newest last.

