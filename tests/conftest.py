"""One seed for every random draw of a test run (re-simulation points, the Liberty damage):
ORTAP_SEED when set, else today's UTC date (YYYYMMDD), so each day covers other points while a
failure can be repeated with ORTAP_SEED=<the seed printed in the header>."""
import os
import time


def pytest_configure(config):
    # set before xdist starts its workers, so that they all draw from the same seed
    os.environ.setdefault("ORTAP_SEED", time.strftime("%Y%m%d", time.gmtime()))


def pytest_report_header(config):
    return f"random draws: ORTAP_SEED={os.environ['ORTAP_SEED']} (set ORTAP_SEED to repeat)"
