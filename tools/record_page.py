"""Failure table and command line shared by the pages that record runs made outside CI."""

import argparse
from pathlib import Path


def failure_section(columns, failures, none_text):
    """The page's failure table: one row a failure, its last part the message; a sentence if none."""
    lines = ["## Failures", ""]
    if not failures:
        return lines + [none_text]
    lines += ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for failure in failures:
        *where, message = failure
        lines.append("| " + " | ".join(str(part) for part in where) + f" | {message.replace('|', '/')} |")
    return lines


def run(page, description, argv=None):
    """Write the page of one signoff sim run; exit status 1 if the run or any part of it failed."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", required=True, help="the --out folder of the signoff sim run")
    parser.add_argument("--command", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--seconds", required=True, type=int)
    parser.add_argument("--status", required=True, type=int)
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    text, failures = page(arguments.folder, arguments.command, arguments.date, arguments.seconds, arguments.status)
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}, {len(failures)} failures")
    return 1 if failures or arguments.status else 0
