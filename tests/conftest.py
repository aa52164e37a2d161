"""Test selection: tests marked extracted read build/extracted and run only when asked for with -m."""


def pytest_configure(config):
    config.addinivalue_line("markers", "extracted: reads signoff's extracted netlists; run after make with "
                                       "make extracted-test")


def pytest_collection_modifyitems(config, items):
    if "extracted" in (config.option.markexpr or ""):
        return
    chosen, deselected = [], []
    for item in items:
        (deselected if item.get_closest_marker("extracted") else chosen).append(item)
    if deselected:
        config.hook.pytest_deselected(items=deselected)
        items[:] = chosen
