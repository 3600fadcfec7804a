"""The project's own test runner: runs every test_* function of a test module, prints PASS or FAIL
for each and a count, and gives the exit status (1 if any failed). Each tests/test_*.py calls it."""


def run_tests(names):
    """Run the test_* callables in a module's globals(); return the process exit status."""
    failed = 0
    tests = sorted((name, test) for name, test in names.items()
                   if name.startswith("test_") and callable(test))
    for name, test in tests:
        try:
            test()
            print(f"PASS {name}")
        except AssertionError as error:
            failed += 1
            print(f"FAIL {name}: {error}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    return 1 if failed else 0
