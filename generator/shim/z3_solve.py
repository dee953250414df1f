"""Solves one SMT-LIB2 model for builds of sumplace without z3++.h.

It uses the same pinned z3 as the API build, with the same seeds and limits,
and prints the verdict, the effort and every constant of the model.
"""
import argparse
import sys
import time

import z3


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--pin", required=True)
    parser.add_argument("--rlimit", type=int, required=True)
    parser.add_argument("--timeout-ms", type=int, required=True)
    parser.add_argument("model")
    args = parser.parse_args()

    version = z3.get_full_version()
    if version != args.pin:
        print(f"z3 {version} is not the pinned {args.pin}")
        return 2

    z3.set_param("smt.random_seed", 1)
    z3.set_param("sat.random_seed", 1)
    optimizer = z3.Optimize()
    optimizer.set("rlimit", args.rlimit)
    optimizer.set("timeout", args.timeout_ms)
    optimizer.set("maxsat_engine", "wmax")
    with open(args.model, encoding="ascii") as handle:
        optimizer.from_string(handle.read())

    start = time.monotonic()
    verdict = optimizer.check()
    seconds = time.monotonic() - start
    stats = optimizer.statistics()
    used = int(stats.get_key_value("rlimit count")) if "rlimit count" in stats.keys() else 0

    if verdict == z3.sat:
        print("status sat")
    elif verdict == z3.unsat:
        print("status unsat")
    else:
        print(f"status unknown {optimizer.reason_unknown()}")
    print(f"rlimit {used}")
    print(f"seconds {seconds:.3f}")
    if verdict == z3.sat:
        model = optimizer.model()
        for decl in sorted(model.decls(), key=lambda d: d.name()):
            value = model[decl]
            if z3.is_true(value):
                text = "1"
            elif z3.is_false(value):
                text = "0"
            else:
                text = str(value.as_long())
            print(f"value {decl.name()} {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
