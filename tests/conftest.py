"""Test settings"""


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs for a minute or more; deselect with -m 'not slow'")
