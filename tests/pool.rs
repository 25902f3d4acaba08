use std::path::{Path, PathBuf};

use ubage::pool::{Job, Pool};

/// A scratch folder of one test, removed when the test ends.
struct Scratch {
    dir: PathBuf,
}

impl Scratch {
    fn new(test: &str) -> Scratch {
        let dir = std::env::temp_dir().join(format!("ubage-pool-{}-{}", std::process::id(), test));
        if dir.exists() {
            std::fs::remove_dir_all(&dir).unwrap();
        }
        std::fs::create_dir_all(&dir).unwrap();
        Scratch { dir }
    }

    fn pool(&self, jobs: usize) -> Pool {
        Pool {
            jobs,
            cache: self.dir.join("cache"),
            runs: self.dir.join("runs"),
            osdi: kit().join("models/osdi/bsimcmg.osdi"),
            progress: false,
        }
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.dir);
    }
}

fn kit() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit root");
    Path::new(&root).join("asap7")
}

fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {}", path.display(), e))
}

fn job(label: &str, deck: String, measures: &[&str], outputs: &[&str]) -> Job {
    Job {
        label: label.to_string(),
        deck,
        includes: Vec::new(),
        measures: measures.iter().map(|name| name.to_string()).collect(),
        outputs: outputs.iter().map(|name| name.to_string()).collect(),
        retry: None,
    }
}

/// RC step response, with R in ohms and the time step setting the run length.
fn rc_job(label: &str, resistance: f64, step: &str) -> Job {
    let deck = case("pool_rc.sp")
        .replace("{resistance}", &resistance.to_string())
        .replace("{step}", step);
    job(label, deck, &["t50", "vend"], &["wave.txt"])
}

fn nmos_job(label: &str, load: &str) -> Job {
    let model = kit().join("models/ngspice/7nm_TT.pm");
    let deck = case("pool_nmos.sp")
        .replace("{model}", &model.display().to_string())
        .replace("{load}", load);
    let mut job = job(label, deck, &["tfall", "vmin"], &[]);
    job.includes = vec![model, kit().join("models/osdi/bsimcmg.osdi")];
    job
}

fn check_rc(job: &Job, measures: &std::collections::BTreeMap<String, f64>, resistance: f64) {
    let tau = resistance * 1e-12;
    let t50 = tau * 2f64.ln();
    let vend = 1.0 - (-5e-9 / tau).exp();
    assert!((measures["t50"] - t50).abs() < 0.01 * t50, "{}: t50 {} against {}", job.label, measures["t50"], t50);
    assert!((measures["vend"] - vend).abs() < 0.01, "{}: vend {} against {}", job.label, measures["vend"], vend);
}

/// Every file below the cache folder, so that a failed run can be shown to have left none.
fn cache_files(cache: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    let mut stack = vec![cache.to_path_buf()];
    while let Some(dir) = stack.pop() {
        let Ok(entries) = std::fs::read_dir(&dir) else { continue };
        for entry in entries {
            let path = entry.unwrap().path();
            if path.is_dir() {
                stack.push(path);
            } else {
                found.push(path);
            }
        }
    }
    found
}

fn entry(pool: &Pool, key: &str) -> PathBuf {
    pool.cache.join(&key[..2]).join(key)
}

/// The run folder that an error message names.
fn run_folder(message: &str) -> PathBuf {
    let start = message.find("run folder ").expect("message names the run folder") + "run folder ".len();
    let rest = &message[start..];
    PathBuf::from(&rest[..rest.find('\n').unwrap_or(rest.len())])
}

#[test]
fn cpu_time_within_wall_time() {
    let scratch = Scratch::new("cpu");
    let pool = scratch.pool(2);
    let jobs = vec![nmos_job("nmos_rvt load 1f", "1f"), nmos_job("nmos_rvt load 2f", "2f")];
    let (outcomes, counts) = pool.run(&jobs).unwrap();
    assert_eq!(counts.started, 2);

    // getrusage times advance in scheduler ticks of 1 to 4 ms, hence the 20 ms allowance
    for (job, outcome) in jobs.iter().zip(&outcomes) {
        eprintln!("{}: cpu {:.3} s, wall {:.3} s", job.label, outcome.cpu_seconds, outcome.wall_seconds);
        assert!(outcome.cpu_seconds > 0.1, "{}: cpu {} s is too short a run to judge", job.label, outcome.cpu_seconds);
        assert!(
            outcome.cpu_seconds <= outcome.wall_seconds * 1.05 + 0.02,
            "{}: cpu {} s exceeds wall {} s",
            job.label,
            outcome.cpu_seconds,
            outcome.wall_seconds
        );
        assert!(outcome.measures["tfall"] > 0.0);
        assert!(outcome.measures["vmin"] > 0.0 && outcome.measures["vmin"] < 0.35);
    }
}

#[test]
fn warm_rerun_starts_nothing() {
    let scratch = Scratch::new("warm");
    let pool = scratch.pool(2);
    let jobs = vec![rc_job("rc 1k", 1000.0, "1p"), rc_job("rc 2k", 2000.0, "1p"), rc_job("rc 500", 500.0, "1p")];

    let (cold, counts) = pool.run(&jobs).unwrap();
    assert_eq!((counts.started, counts.cached), (3, 0));
    assert!(cold.iter().all(|outcome| !outcome.cached && outcome.wall_seconds > 0.0));

    let (warm, counts) = pool.run(&jobs).unwrap();
    assert_eq!((counts.started, counts.cached), (0, 3));
    for ((job, cold), warm) in jobs.iter().zip(&cold).zip(&warm) {
        assert!(warm.cached, "{}", job.label);
        assert_eq!(warm.measures, cold.measures, "{}", job.label);
        assert_eq!(warm.files, cold.files, "{}", job.label);
        assert_eq!(warm.log, cold.log, "{}", job.label);
        assert_eq!(warm.key, cold.key, "{}", job.label);
        assert_eq!((warm.cpu_seconds, warm.wall_seconds), (0.0, 0.0));
        assert!(!warm.files["wave.txt"].is_empty());
    }

    // the run folders of finished runs are gone
    assert_eq!(std::fs::read_dir(&pool.runs).unwrap().count(), 0);
}

#[test]
fn damaged_entries_run_again() {
    let scratch = Scratch::new("damaged");
    let pool = scratch.pool(2);
    let resistances = [1000.0, 2000.0, 500.0];
    let jobs: Vec<Job> = resistances.iter().map(|r| rc_job(&format!("rc {}", r), *r, "1p")).collect();
    let (cold, _) = pool.run(&jobs).unwrap();

    let rerun = |damaged: usize| {
        let (outcomes, counts) = pool.run(&jobs).unwrap();
        assert_eq!((counts.started, counts.cached), (1, 2));
        for (index, outcome) in outcomes.iter().enumerate() {
            assert_eq!(outcome.cached, index != damaged, "{}", jobs[index].label);
            assert_eq!(outcome.measures, cold[index].measures, "{}", jobs[index].label);
            assert_eq!(outcome.files, cold[index].files, "{}", jobs[index].label);
            check_rc(&jobs[index], &outcome.measures, resistances[index]);
        }
    };

    // truncated measurements
    let measures = entry(&pool, &cold[1].key).join("measures.json");
    let text = std::fs::read_to_string(&measures).unwrap();
    std::fs::write(&measures, &text[..text.len() / 2]).unwrap();
    rerun(1);

    // a declared output one byte longer
    let wave = entry(&pool, &cold[2].key).join("files/wave.txt");
    let mut bytes = std::fs::read(&wave).unwrap();
    bytes.push(b'\n');
    std::fs::write(&wave, bytes).unwrap();
    rerun(2);

    // no manifest
    std::fs::remove_file(entry(&pool, &cold[0].key).join("sha256sums")).unwrap();
    rerun(0);

    // a declared measurement missing, with the manifest updated to match
    let folder = entry(&pool, &cold[1].key);
    std::fs::write(folder.join("measures.json"), r#"{"t50": 6.93647e-10}"#).unwrap();
    let sums = std::process::Command::new("sha256sum")
        .args(["measures.json", "log.txt", "deck.sp", "files/wave.txt"])
        .current_dir(&folder)
        .output()
        .unwrap();
    assert!(sums.status.success());
    std::fs::write(folder.join("sha256sums"), sums.stdout).unwrap();
    rerun(1);

    let (_, counts) = pool.run(&jobs).unwrap();
    assert_eq!((counts.started, counts.cached), (0, 3));
}

/// An ngspice wrapper that holds a deck with a line `* after N` until the run of `* order N` has ended,
/// with a bounded count of polls, and writes the order in which runs end to `ended.txt` in `marks`.
fn ordering_ngspice(marks: &Path) -> PathBuf {
    let script = format!(
        r#"#!/bin/sh
[ "$1" = "-v" ] && exec ngspice "$@"
order=$(sed -n 's/^\* order //p' deck.sp)
after=$(sed -n 's/^\* after //p' deck.sp)
if [ -n "$after" ]; then
  polls=0
  while [ ! -e "{marks}/ended-$after" ]; do
    polls=$((polls + 1))
    if [ "$polls" -gt 3000 ]; then
      echo "run $after did not end within 3000 polls" >&2
      exit 3
    fi
    sleep 0.01
  done
fi
ngspice "$@"
status=$?
echo "$order" >> "{marks}/ended.txt"
: > "{marks}/ended-$order"
exit $status
"#,
        marks = marks.display()
    );
    let path = marks.join("ngspice");
    std::fs::write(&path, script).unwrap();
    std::fs::set_permissions(&path, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();
    path
}

#[test]
fn order_is_kept() {
    let scratch = Scratch::new("order");
    let pool = scratch.pool(2);
    let marks = scratch.dir.join("marks");
    std::fs::create_dir_all(&marks).unwrap();
    let ngspice = ordering_ngspice(&marks);

    // the first job's run ends only after the fourth job's, while the other worker runs the second to fourth
    let resistances = [1000.0, 2000.0, 500.0, 1500.0, 3000.0];
    let jobs: Vec<Job> = resistances
        .iter()
        .enumerate()
        .map(|(index, resistance)| {
            let mut job = rc_job(&format!("rc {resistance}"), *resistance, "1p");
            let after = if index == 0 { "* after 3\n" } else { "" };
            job.deck = job.deck.replacen('\n', &format!("\n* order {index}\n{after}"), 1);
            job
        })
        .collect();
    let (outcomes, counts) = pool.run_with_ngspice(&ngspice, &jobs).unwrap();
    assert_eq!(counts.started, jobs.len());

    let ended: Vec<usize> = std::fs::read_to_string(marks.join("ended.txt"))
        .unwrap()
        .lines()
        .map(|line| line.parse().unwrap())
        .collect();
    assert_eq!(&ended[..3], [1, 2, 3], "runs ended in the order {ended:?}");
    let mut sorted = ended.clone();
    sorted.sort();
    assert_eq!(sorted, [0, 1, 2, 3, 4], "runs ended in the order {ended:?}");

    // each job gets its own result back, in the order of the jobs
    for ((job, outcome), resistance) in jobs.iter().zip(&outcomes).zip(&resistances) {
        check_rc(job, &outcome.measures, *resistance);
        assert_eq!(outcome.key.len(), 64);
    }
    let keys: std::collections::BTreeSet<&String> = outcomes.iter().map(|outcome| &outcome.key).collect();
    assert_eq!(keys.len(), jobs.len());
}

#[test]
fn failed_meas_names_label_and_measurement() {
    let scratch = Scratch::new("meas");
    let pool = scratch.pool(1);
    let jobs = vec![job("INVx1 rc meas", case("pool_meas_fail.sp"), &["t50", "t200"], &[])];
    let message = pool.run(&jobs).unwrap_err().to_string();
    assert!(message.contains("INVx1 rc meas"), "{}", message);
    assert!(message.contains("measurement t200 has no value"), "{}", message);
    assert!(message.contains("last lines of log.txt"), "{}", message);
    assert!(message.contains("out of interval"), "{}", message);

    // the failed run keeps its folder, with the init file that every run gets
    let folder = run_folder(&message);
    let osdi = std::path::absolute(&pool.osdi).unwrap();
    assert_eq!(
        std::fs::read_to_string(folder.join(".spiceinit")).unwrap(),
        format!("set num_threads=1\noptran 0 1 1 0 1n 0\nosdi {}\n", osdi.display())
    );
    assert!(folder.join("log.txt").is_file());
    assert!(cache_files(&pool.cache).is_empty());
}

#[test]
fn undeclared_measurement_fails() {
    let scratch = Scratch::new("undeclared");
    let pool = scratch.pool(1);
    let mut rc = rc_job("rc undeclared", 1000.0, "1p");
    rc.measures = vec!["t50".to_string()];
    let message = pool.run(&[rc]).unwrap_err().to_string();
    assert!(message.contains("rc undeclared"), "{}", message);
    assert!(message.contains("vend is printed by the deck but not declared"), "{}", message);
    assert!(cache_files(&pool.cache).is_empty());
}

#[test]
fn missing_measurement_fails() {
    let scratch = Scratch::new("missing-measure");
    let pool = scratch.pool(1);
    let mut rc = rc_job("rc missing", 1000.0, "1p");
    rc.measures.push("t90".to_string());
    let message = pool.run(&[rc]).unwrap_err().to_string();
    assert!(message.contains("rc missing") && message.contains("measurement t90 is missing"), "{}", message);
    assert!(cache_files(&pool.cache).is_empty());
}

#[test]
fn missing_output_fails() {
    let scratch = Scratch::new("output");
    let pool = scratch.pool(1);
    let mut rc = rc_job("rc output", 1000.0, "1p");
    rc.outputs.push("stress.tsv".to_string());
    let message = pool.run(&[rc]).unwrap_err().to_string();
    assert!(message.contains("rc output") && message.contains("declared output stress.tsv"), "{}", message);
    assert!(cache_files(&pool.cache).is_empty());
}

#[test]
fn aborted_run_fails() {
    let scratch = Scratch::new("abort");
    let pool = scratch.pool(1);
    let jobs = vec![job("rc abort", case("pool_abort.sp"), &["x"], &[])];
    let message = pool.run(&jobs).unwrap_err().to_string();
    assert!(message.contains("rc abort") && message.contains("ngspice ended with exit status: 1"), "{}", message);
    assert!(message.contains("simulation(s) aborted"), "{}", message);
    assert!(cache_files(&pool.cache).is_empty());
}

#[test]
fn netlist_error_fails() {
    let scratch = Scratch::new("syntax");
    let pool = scratch.pool(1);
    let jobs = vec![job("rc syntax", case("pool_syntax.sp"), &["t50"], &[])];
    let message = pool.run(&jobs).unwrap_err().to_string();
    assert!(message.contains("rc syntax") && message.contains("ngspice ended with exit status"), "{}", message);
    assert!(message.contains("unknown subckt"), "{}", message);
    assert!(cache_files(&pool.cache).is_empty());
}

#[test]
fn failure_among_several_jobs() {
    let scratch = Scratch::new("several");
    let pool = scratch.pool(2);
    let jobs = vec![
        rc_job("rc 1k", 1000.0, "1p"),
        job("rc meas", case("pool_meas_fail.sp"), &["t50", "t200"], &[]),
        rc_job("rc 2k", 2000.0, "1p"),
    ];
    let message = pool.run(&jobs).unwrap_err().to_string();
    assert!(message.contains("rc meas") && message.contains("t200"), "{}", message);
    let stored = cache_files(&pool.cache).into_iter().filter(|path| path.ends_with("deck.sp"));
    for path in stored {
        let deck = std::fs::read_to_string(path).unwrap();
        assert_ne!(deck, jobs[1].deck);
    }
}

#[test]
fn missing_include_fails() {
    let scratch = Scratch::new("include");
    let pool = scratch.pool(1);
    let mut rc = rc_job("rc include", 1000.0, "1p");
    let missing = scratch.dir.join("nokit/7nm_TT.pm");
    rc.includes.push(missing.clone());
    let message = pool.run(&[rc]).unwrap_err().to_string();
    assert!(message.contains("rc include"), "{}", message);
    assert!(message.contains(&missing.display().to_string()), "{}", message);
}

#[test]
fn include_content_is_in_the_key() {
    let scratch = Scratch::new("key");
    let pool = scratch.pool(1);
    let include = scratch.dir.join("extra.inc");
    std::fs::write(&include, "* first\n").unwrap();
    let mut rc = rc_job("rc key", 1000.0, "1p");
    rc.includes.push(include.clone());
    let (first, _) = pool.run(std::slice::from_ref(&rc)).unwrap();

    std::fs::write(&include, "* second\n").unwrap();
    let (second, counts) = pool.run(std::slice::from_ref(&rc)).unwrap();
    assert_eq!(counts.started, 1);
    assert_ne!(first[0].key, second[0].key);
}

#[test]
fn moved_include_keeps_its_key() {
    let scratch = Scratch::new("moved");
    let pool = scratch.pool(1);
    let job_in = |folder: &str| {
        let include = scratch.dir.join(folder).join("load.inc");
        std::fs::create_dir_all(include.parent().unwrap()).unwrap();
        std::fs::write(&include, "C1 out 0 1p\n").unwrap();
        let deck = case("pool_rc.sp").replace("{resistance}", "1000").replace("{step}", "1p");
        let deck = deck.replacen("c1 out 0 1p", &format!(".include {}", include.display()), 1);
        let mut rc = job(&format!("rc {folder}"), deck, &["t50", "vend"], &["wave.txt"]);
        rc.includes.push(include);
        rc
    };
    let main = job_in("main");
    assert!(main.deck.contains("main/load.inc"), "{}", main.deck);
    let (first, counts) = pool.run(std::slice::from_ref(&main)).unwrap();
    assert_eq!(counts.started, 1);
    check_rc(&main, &first[0].measures, 1000.0);

    let study = job_in("study/variant");
    let (second, counts) = pool.run(std::slice::from_ref(&study)).unwrap();
    assert_eq!((counts.started, counts.cached), (0, 1));
    assert_eq!(second[0].key, first[0].key);

    std::fs::write(&study.includes[0], "C1 out 0 2p\n").unwrap();
    let (third, counts) = pool.run(std::slice::from_ref(&study)).unwrap();
    assert_eq!(counts.started, 1);
    assert_ne!(third[0].key, first[0].key);
}

#[test]
fn missing_ngspice_fails() {
    let scratch = Scratch::new("binary");
    let pool = scratch.pool(1);
    let ngspice = scratch.dir.join("bin/ngspice");
    let message = pool
        .run_with_ngspice(&ngspice, &[rc_job("rc binary", 1000.0, "1p")])
        .unwrap_err()
        .to_string();
    assert!(message.contains(&ngspice.display().to_string()), "{}", message);
    assert!(cache_files(&pool.cache).is_empty());
}

#[test]
fn zero_workers_fails() {
    let scratch = Scratch::new("zero");
    assert!(scratch.pool(0).run(&[rc_job("rc zero", 1000.0, "1p")]).is_err());
}

#[test]
fn operating_point_without_solution_fails_naming_the_deck() {
    let scratch = Scratch::new("no-op");
    let pool = scratch.pool(1);
    let jobs = vec![job("b1 no op", case("pool_no_op.sp"), &["vn"], &[])];
    let message = pool.run(&jobs).unwrap_err().to_string();
    assert!(message.starts_with("b1 no op: "), "{}", message);
    assert!(message.contains("could not be simulated"), "{}", message);

    // the transient operating point, which has no count of its own, is never tried
    let log = std::fs::read_to_string(run_folder(&message).join("log.txt")).unwrap();
    assert!(log.contains("gmin stepping failed") && log.contains("source stepping failed"), "{}", log);
    assert!(!log.contains("Transient op"), "{}", log);
    assert!(cache_files(&pool.cache).is_empty());
}

#[test]
fn timestep_abort_runs_the_retry_once() {
    let scratch = Scratch::new("retry");
    let pool = scratch.pool(1);
    let mut aborting = job("rc retried", case("pool_abort.sp"), &["x"], &[]);
    aborting.retry = Some(case("pool_retry_good.sp"));
    let (outcomes, counts) = pool.run(std::slice::from_ref(&aborting)).unwrap();
    assert_eq!(outcomes[0].measures["x"], 2.0);
    assert!(outcomes[0].retried);
    assert_eq!((counts.started, counts.retried), (2, 1));
    // the cost of the deck includes the run that aborted
    assert!(outcomes[0].cpu_seconds > 0.0 && (outcomes[0].cpu_seconds - counts.cpu_seconds).abs() < 1e-9);
    assert_eq!(std::fs::read_dir(&pool.runs).unwrap().count(), 0, "the aborted run's folder stays");

    // only the retry is stored, and a rerun takes it from the cache without starting the deck that aborted
    let stored: Vec<String> = cache_files(&pool.cache)
        .into_iter()
        .filter(|path| path.ends_with("deck.sp"))
        .map(|path| std::fs::read_to_string(path).unwrap())
        .collect();
    assert_eq!(stored, [case("pool_retry_good.sp")]);
    let (warm, counts) = pool.run(std::slice::from_ref(&aborting)).unwrap();
    assert_eq!((counts.started, counts.cached, counts.retried), (0, 1, 1));
    assert!(warm[0].retried && warm[0].cached);
    assert_eq!(warm[0].measures["x"], 2.0);
}

#[test]
fn retry_is_tried_only_on_a_timestep_abort() {
    let scratch = Scratch::new("no-retry");
    let pool = scratch.pool(1);
    let mut failing = job("rc meas retry", case("pool_meas_fail.sp"), &["t50", "t200"], &[]);
    failing.retry = Some(case("pool_retry_good.sp"));
    let (results, counts) = pool.run_all(std::slice::from_ref(&failing)).unwrap();
    let failure = results[0].as_ref().unwrap_err();
    assert!(!failure.timestep, "{}", failure);
    assert!(failure.reason.contains("t200"), "{}", failure);
    assert_eq!((counts.started, counts.retried), (1, 0));
}

#[test]
fn retry_that_aborts_too_fails_once() {
    let scratch = Scratch::new("retry-abort");
    let pool = scratch.pool(1);
    let mut aborting = job("rc abort twice", case("pool_abort.sp"), &["x"], &[]);
    aborting.retry = Some(case("pool_abort.sp").replace("1 ns", "1 ns, again"));
    let (results, counts) = pool.run_all(std::slice::from_ref(&aborting)).unwrap();
    let failure = results[0].as_ref().unwrap_err();
    assert!(failure.timestep && failure.reason.contains("after a retry with a finer step"), "{}", failure);
    assert_eq!((counts.started, counts.retried), (2, 0));
    assert!(cache_files(&pool.cache).is_empty());
}

#[test]
fn failed_decks_do_not_stop_the_others() {
    let scratch = Scratch::new("go-on");
    let pool = scratch.pool(1);
    let jobs = vec![
        job("rc meas first", case("pool_meas_fail.sp"), &["t50", "t200"], &[]),
        rc_job("rc 1k between", 1000.0, "1p"),
        job("rc abort last", case("pool_abort.sp"), &["x"], &[]),
    ];
    let (results, counts) = pool.run_all(&jobs).unwrap();
    assert_eq!(counts.started, 3);
    assert!(results[0].is_err() && results[2].is_err());
    check_rc(&jobs[1], &results[1].as_ref().unwrap().measures, 1000.0);

    let message = pool.run(&jobs).unwrap_err().to_string();
    assert!(message.starts_with("2 of 3 decks failed:"), "{}", message);
    assert!(message.contains("  rc meas first: ") && message.contains("  rc abort last: "), "{}", message);
    assert!(!message.contains("rc 1k between"), "{}", message);

    // the good deck was kept, so the rerun starts only the two that failed
    let (_, counts) = pool.run_all(&jobs).unwrap();
    assert_eq!((counts.started, counts.cached), (2, 1));
}

// Each test of a binary may start a two-worker pool, so two tests side by side would run four ngspice.
#[test]
fn tests_run_one_at_a_time() {
    assert_eq!(std::env::var("RUST_TEST_THREADS").as_deref(), Ok("1"), "cargo test must run with .cargo/config.toml");
}
