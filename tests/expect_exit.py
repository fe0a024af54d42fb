#!/usr/bin/env python3
"""Run a command and pass only when it exits with the expected code.

Usage: expect_exit.py CODE [--stderr-has TEXT] [--env NAME=VALUE]... -- COMMAND...

A must-fail case expects 1 (a finding) and so is not satisfied by a crash or by bad input
(2); a kit case expects 2 and the kit's name in the error.  The command's output is echoed.
"""
import os
import subprocess
import sys


def main():
    args = sys.argv[1:]
    if "--" not in args or not args or not args[0].lstrip("-").isdigit():
        sys.stderr.write(__doc__)
        return 2
    code, rest = int(args[0]), args[1:]
    sep = rest.index("--")
    opts, cmd = rest[:sep], rest[sep + 1:]
    env, need = dict(os.environ), []
    i = 0
    while i < len(opts):
        if opts[i] == "--stderr-has":
            need.append(opts[i + 1])
        elif opts[i] == "--env":
            k, v = opts[i + 1].split("=", 1)
            env[k] = v
        else:
            sys.stderr.write(f"expect_exit.py: unknown option {opts[i]}\n")
            return 2
        i += 2
    r = subprocess.run(cmd, env=env, capture_output=True, text=True)
    sys.stdout.write(r.stdout)
    sys.stdout.write(r.stderr)
    ok = r.returncode == code and all(t in r.stderr for t in need)
    print(f"expect_exit.py: exit {r.returncode} (want {code})"
          + (f", stderr has {need}" if need else "") + f": {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
