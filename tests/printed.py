import io
import os
from contextlib import redirect_stdout
from unittest import mock


def run_post(main, folder):
    """Exit status and the 'name = number' figures of a post script's main() run on folder."""
    output = io.StringIO()
    with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(folder)}), redirect_stdout(output):
        status = main()
    figures = {}
    for line in output.getvalue().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures
