#!/usr/bin/env python3
# a run also counts as stopped when its log shows an aborted analysis, because the decks go on
# after a failed transient and print whatever their figures held (wake printed wake_err_mv = 0).
# expected folder names follow signoff's own naming, so a change there fails the count
import itertools, math, pathlib, re, sys, tomllib

config, folder, corners, seeds, benches, samples, trim_samples = sys.argv[1:]
spec = tomllib.loads(pathlib.Path(config).read_text())
decks = {bench["name"]: bench.get("deck", "") for bench in spec.get("bench", [])}
aborted = re.compile(r"simulation\(s\) aborted|Timestep too small|interrupted due to error")
total = dict(expected=0, finished=0, stopped=0, missed=0)
failed = False


def number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def margin(row, value):
    bars = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bars, default=0)


def limits(row):
    return ", ".join(f"at {word} {row[key]:g}" for word, key in (("least", "min"), ("most", "max")) if key in row)


print(f"== robustness: {config}, corners {corners}, samples {samples} (trim {trim_samples}), seeds {seeds}")
for seed in seeds.split():
    for name in benches.split():
        count = int(trim_samples if name == "trim" else samples)
        draws = [abs(int(seed)) % 100_000 * 10_000 + sample + 1 for sample in range(count)]
        rows = [row for row in spec.get("spec", []) if row["figure"].split(".")[0] == name]
        problems = []
        if name not in decks:
            problems.append(f"no bench {name} in {config}")
        elif not pathlib.Path(decks[name]).is_file():
            problems.append(f"deck {decks[name]} is missing")
        if not rows:
            problems.append(f"no row on bench {name} in {config}")

        expected = set()
        for row in rows:
            at = sorted((key.lower(), values if isinstance(values, list) else [values]) for key, values in row.get("at", {}).items())
            for corner, values, draw in itertools.product(corners.split(","), itertools.product(*[values for _, values in at]), draws):
                words = [corner, *(f"{key}={value}" for (key, _), value in zip(at, values)), f"sample {draw}"]
                expected.add(re.sub(r"[^\w.+-]", "_", " ".join(words)))

        out = pathlib.Path(folder, f"seed{seed}")
        status_file = out / f"{name}.status"
        status = int(status_file.read_text()) if status_file.is_file() else None
        if status is None:
            problems.append("signoff never ran")
        elif status > 1:
            lines = (out / f"{name}.log").read_text(errors="replace").strip().splitlines() or ["no output"]
            problems.append(f"signoff exit {status} ({lines[-1].strip()})")

        runs = sorted(path for path in (out / name / "spec" / name).glob("*") if path.is_dir())
        found = {run.name for run in runs}
        if found != expected:
            never, extra = sorted(expected - found), sorted(found - expected)
            problems.append(f"{len(found)} run folders for {len(expected)} expected"
                            + f", never ran: {' '.join(never)}" * bool(never) + f", not expected: {' '.join(extra)}" * bool(extra))

        finished, stopped, values = [], [], {row["name"]: [] for row in rows}
        for run in runs:
            # a post script (thd) prints its figure in post.log
            text = "".join(log.read_text(errors="replace") for log in (run / "run.log", run / "post.log") if log.is_file())
            figures = {}
            for row in rows:
                printed = re.findall(rf"(?m)^\s*{re.escape(row['figure'].split('.', 1)[1])}\s*=\s*(\S+)", text)
                figures[row["name"]] = [value for value in map(number, printed) if value is not None]
            if aborted.search(text) or not all(figures.values()):
                stopped.append(run.name)
                continue
            finished.append(run.name)
            for row in rows:
                values[row["name"]] += [(value, run.name) for value in figures[row["name"]]]

        worst = []
        for row in rows:
            figure = row["figure"].split(".", 1)[1]
            if not values[row["name"]]:
                worst.append(f"worst {figure} none")
                continue
            value, where = min(values[row["name"]], key=lambda pair: margin(row, pair[0]))
            missed = margin(row, value) < 0
            total["missed"] += missed
            unit = f" {row['unit']}" if "unit" in row else ""
            worst.append(f"worst {figure} {value:.5g}{unit} at {where} ({limits(row)}, {'missed' if missed else 'met'})")

        if stopped:
            problems.append(f"{len(stopped)} stopped")
        total["expected"] += len(expected)
        total["finished"] += len(finished)
        total["stopped"] += len(stopped)
        failed = failed or bool(problems)
        print(f"== robustness: seed {seed} {name}: {len(expected)} runs expected, {len(finished)} finished, {len(stopped)} stopped"
              + f" ({' '.join(stopped)})" * bool(stopped) + (f", signoff exit {status}; " if status is not None else ", signoff not run; ") + ", ".join(worst or ["no figure"])
              + f"; FAILED, {'; '.join(problems)}" * bool(problems))

failed = failed or not total["expected"]
print(f"== robustness: total {total['expected']} runs expected, {total['finished']} finished, {total['stopped']} stopped, "
      f"{total['missed']} row{'s' * (total['missed'] != 1)} missed; " + ("FAILED" if failed else "every run finished"))
sys.exit(failed)
