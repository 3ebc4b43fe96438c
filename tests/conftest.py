def pytest_configure(config):
    config.addinivalue_line("markers", "slow: loads the sky130 models in ngspice, seconds per test")


# MEASURED FIGURES

def pytest_terminal_summary(terminalreporter):
    figures = []
    for outcome in ("passed", "failed"):
        for report in terminalreporter.stats.get(outcome, []):
            if report.when == "call":
                figures += [(report.nodeid, name, value) for name, value in report.user_properties]
    if not figures:
        return
    terminalreporter.section("measured figures")
    for nodeid, name, value in figures:
        terminalreporter.write_line(f"{nodeid}: {name} {value}")
