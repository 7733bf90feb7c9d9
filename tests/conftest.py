# ---------------------------------------------------------------------------
# conftest.py: fixtures shared by the tests
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import job_runner  # noqa: E402


@pytest.fixture
def runner():
    jobs = job_runner.Runner(room=lambda: True)
    yield jobs
    jobs.close()
