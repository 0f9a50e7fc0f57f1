"""CPU time of a bench"""

import subprocess
import sys
import time

from zss.usage import cpu_seconds


def busy(seconds):
    end = time.process_time() + seconds
    while time.process_time() < end:
        pass


def test_own_and_child_time_are_counted():
    start = cpu_seconds()
    busy(0.2)
    own = cpu_seconds() - start
    assert 0.18 <= own < 1.0
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                    "while time.process_time() < end: pass\n"], check=True)
    child = cpu_seconds() - start - own
    assert 0.35 <= child < 2.0
