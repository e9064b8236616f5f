import sys


def run_tests(namespace):
    """Run every test_ function in a module's namespace, then exit non-zero on any failure."""
    tests = [value for name, value in sorted(namespace.items()) if name.startswith("test_")]
    failed = 0
    for test in tests:
        try:
            test()
            print(f"pass {test.__name__}")
        except Exception as error:  # report every case, then fail
            failed += 1
            print(f"FAIL {test.__name__}: {error!r}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
