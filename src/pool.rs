use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::fs::File;
use std::io::Read;
use std::path::{Component, Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{mpsc, Mutex};
use std::time::Instant;

use indicatif::{ProgressBar, ProgressStyle};
use sha2::{Digest, Sha256};

use crate::error::{io_error, write_atomic};
use crate::{fail, interrupt, Error, Result};

/// One ngspice run: a filled deck, the files it includes, and what it must give back.
#[derive(Debug, Clone)]
pub struct Job {
    /// names the cell and the deck in messages, such as `NAND3xp33_ASAP7_75t_R delay A state 0 slew 20`
    pub label: String,
    pub deck: String,
    /// every file the deck includes (model file, OSDI library, netlist), hashed into the cache key
    pub includes: Vec<PathBuf>,
    /// every measurement the deck prints as a line `ubage NAME VALUE`
    pub measures: Vec<String>,
    /// files the deck writes in its run folder, kept in the cache entry
    pub outputs: Vec<String>,
    /// deck run once in place of this one when ngspice stops it with a timestep too small
    pub retry: Option<String>,
}

#[derive(Debug, Clone, Default)]
pub struct Outcome {
    pub measures: BTreeMap<String, f64>,
    pub log: String,
    pub files: BTreeMap<String, Vec<u8>>,
    pub cached: bool,
    /// user and system time of the ngspice process, 0 for a cache hit
    pub cpu_seconds: f64,
    /// from spawn to reap, 0 for a cache hit
    pub wall_seconds: f64,
    /// cache key in hex, which is also the name of the entry folder
    pub key: String,
    /// the job's retry deck gave this outcome, because the job's own deck stopped with a timestep too small
    pub retried: bool,
}

/// A deck that gave no outcome, with what its log says.
#[derive(Debug, Clone)]
pub struct Failure {
    pub label: String,
    pub reason: String,
    /// the first line of the log that starts with `Error`
    pub first_error: Option<String>,
    /// the run folder, kept for a look at the deck and its log
    pub folder: Option<PathBuf>,
    pub tail: String,
    /// ngspice stopped the run with a timestep too small
    pub timestep: bool,
    /// user and system time of the runs that failed
    pub cpu_seconds: f64,
}

impl Failure {
    fn plain(label: &str, error: Error) -> Failure {
        Failure {
            label: label.to_string(),
            reason: error.0,
            first_error: None,
            folder: None,
            tail: String::new(),
            timestep: false,
            cpu_seconds: 0.0,
        }
    }

    /// One line for a list of failed decks: the label, the reason and the log's first error.
    pub fn brief(&self) -> String {
        let reason = self.reason.lines().next().unwrap_or_default();
        match &self.first_error {
            Some(line) => format!("{}: {}; first error: {}", self.label, reason, line),
            None => format!("{}: {}", self.label, reason),
        }
    }
}

impl std::fmt::Display for Failure {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}: {}", self.label, self.reason)?;
        if let Some(folder) = &self.folder {
            write!(f, ", run folder {}", folder.display())?;
        }
        if let Some(line) = &self.first_error {
            write!(f, "\nfirst error of log.txt: {line}")?;
        }
        if !self.tail.is_empty() {
            write!(f, "\n{}", self.tail)?;
        }
        Ok(())
    }
}

/// What became of one run.
enum Run {
    Done(Outcome),
    Failed(Failure),
    /// a signal came before the run started or while it went, and nothing of it was kept
    Stopped,
}

#[derive(Debug, Clone)]
pub struct Pool {
    pub jobs: usize,
    pub cache: PathBuf,
    pub runs: PathBuf,
    pub osdi: PathBuf,
    pub progress: bool,
}

#[derive(Debug, Clone, Default)]
pub struct Counts {
    pub started: usize,
    pub cached: usize,
    /// CPU time of the runs started, summed
    pub cpu_seconds: f64,
    /// jobs whose outcome came from their retry deck, run now or taken from the cache
    pub retried: usize,
}

impl Counts {
    pub fn add(&mut self, other: &Counts) {
        self.started += other.started;
        self.cached += other.cached;
        self.cpu_seconds += other.cpu_seconds;
        self.retried += other.retried;
    }
}

/// ngspice settings of every run. Every operating point starts with gmin stepping, because a failed
/// first Newton solve left NAND4xp25 with all inputs low where no stepping recovered it. The transient
/// operating point, which ngspice tries after gmin and source stepping have failed, has no count of its
/// own and ran for minutes there, so its zero step switches it off and a deck that cannot find its
/// operating point fails.
fn spiceinit(osdi: &Path) -> String {
    format!("set num_threads=1\noptran 0 1 1 0 1n 0\nosdi {}\n", osdi.display())
}

/// Lines of the log quoted in an error.
const LOG_TAIL: usize = 20;

/// Numbers run folders and temporary cache folders within this process.
static SEQUENCE: AtomicUsize = AtomicUsize::new(0);

/// Marks a run folder kept after a failed deck, which the cleanup of leftovers must not remove.
pub const KEPT: &str = "kept.txt";

impl Pool {
    /// Runs every job, `jobs` at a time, and returns outcomes in the order given. A failed deck does
    /// not stop the others, and the error lists every failed deck.
    pub fn run(&self, jobs: &[Job]) -> Result<(Vec<Outcome>, Counts)> {
        self.run_with_ngspice(Path::new("ngspice"), jobs)
    }

    /// Runs every job and returns each one's outcome or failure, in the order given.
    pub fn run_all(&self, jobs: &[Job]) -> Result<(Vec<std::result::Result<Outcome, Failure>>, Counts)> {
        self.run_all_with_ngspice(Path::new("ngspice"), jobs)
    }

    /// As `run`, with the ngspice executable named explicitly.
    pub fn run_with_ngspice(&self, ngspice: &Path, jobs: &[Job]) -> Result<(Vec<Outcome>, Counts)> {
        let (results, counts) = self.run_all_with_ngspice(ngspice, jobs)?;
        let mut outcomes = Vec::with_capacity(results.len());
        let mut failures = Vec::new();
        for result in results {
            match result {
                Ok(outcome) => outcomes.push(outcome),
                Err(failure) => failures.push(failure),
            }
        }
        match failures.len() {
            0 => Ok((outcomes, counts)),
            1 => Err(Error(failures[0].to_string())),
            count => {
                let list: Vec<String> = failures.iter().map(|f| format!("  {}", f.brief())).collect();
                Err(Error(format!("{count} of {} decks failed:\n{}\n{}", jobs.len(), list.join("\n"), failures[0])))
            }
        }
    }

    /// As `run_all`, with the ngspice executable named explicitly.
    ///
    /// SIGTERM and SIGINT stop the pool. Every ngspice run going is killed and reaped, its run folder is
    /// removed and nothing of it is stored, no run starts after the signal, and the pool fails with the
    /// signal whatever its runs gave, so that no caller takes the stop for a failed deck and goes on.
    pub fn run_all_with_ngspice(
        &self,
        ngspice: &Path,
        jobs: &[Job],
    ) -> Result<(Vec<std::result::Result<Outcome, Failure>>, Counts)> {
        interrupt::arm()?;
        interrupt::check()?;
        let result = self.run_jobs(ngspice, jobs);
        interrupt::check()?;
        result
    }

    fn run_jobs(&self, ngspice: &Path, jobs: &[Job]) -> Result<(Vec<std::result::Result<Outcome, Failure>>, Counts)> {
        if self.jobs == 0 {
            fail!("pool: the number of parallel ngspice runs must be at least 1");
        }
        self.clear_leftovers_once();
        if jobs.is_empty() {
            return Ok((Vec::new(), Counts::default()));
        }

        // Settings shared by every run
        let version = ngspice_version(ngspice)?;
        let osdi = std::path::absolute(&self.osdi).map_err(|e| io_error(&self.osdi, e))?;
        if osdi.to_string_lossy().chars().any(char::is_whitespace) {
            fail!("OSDI library {}: the path holds white space, which the osdi command cannot take", osdi.display());
        }
        let spiceinit = spiceinit(&osdi);
        let mut digests = HashMap::new();
        let osdi_digest = file_digest(&mut digests, &osdi).map_err(|e| io_error(&osdi, e))?;

        let mut keys = Vec::with_capacity(jobs.len());
        let mut retry_keys = Vec::with_capacity(jobs.len());
        for job in jobs {
            check_outputs(job)?;
            keys.push(cache_key(job, &job.deck, &version, &spiceinit, &osdi_digest, &mut digests)?);
            retry_keys.push(match &job.retry {
                Some(deck) => Some(cache_key(job, deck, &version, &spiceinit, &osdi_digest, &mut digests)?),
                None => None,
            });
        }

        let bar = if self.progress {
            let bar = ProgressBar::new(jobs.len() as u64);
            if let Ok(style) = ProgressStyle::with_template("{wide_bar} {pos}/{len} decks {elapsed}") {
                bar.set_style(style);
            }
            bar
        } else {
            ProgressBar::hidden()
        };

        // Cache lookup. A job's own deck comes first; its retry deck is only ever stored after the own
        // deck stopped with a timestep too small, so a stored retry stands for that failure.
        let mut counts = Counts::default();
        let mut results: Vec<Option<std::result::Result<Outcome, Failure>>> = (0..jobs.len()).map(|_| None).collect();
        let mut pending = Vec::new();
        for (index, job) in jobs.iter().enumerate() {
            let mut found = None;
            let candidates = [Some((&keys[index], false)), retry_keys[index].as_ref().map(|key| (key, true))];
            for (key, retried) in candidates.into_iter().flatten() {
                let entry = self.entry(key);
                match load_entry(&entry, job) {
                    Lookup::Missing => {}
                    Lookup::Hit(mut outcome) => {
                        outcome.key = key.clone();
                        outcome.retried = retried;
                        found = Some(outcome);
                        break;
                    }
                    Lookup::Damaged(reason) => {
                        bar.suspend(|| {
                            eprintln!(
                                "warning: {}: cache entry {} is damaged ({}), running the deck again",
                                job.label,
                                entry.display(),
                                reason
                            )
                        });
                        std::fs::remove_dir_all(&entry).map_err(|e| io_error(&entry, e))?;
                    }
                }
            }
            match found {
                Some(outcome) => {
                    counts.cached += 1;
                    if outcome.retried {
                        counts.retried += 1;
                    }
                    results[index] = Some(Ok(outcome));
                    bar.inc(1);
                }
                None => pending.push(index),
            }
        }

        // Workers take pending jobs in order, and a failed deck does not stop the others
        let next = AtomicUsize::new(0);
        let started = AtomicUsize::new(0);
        let workers = self.jobs.min(pending.len());
        std::thread::scope(|scope| {
            let (sender, receiver) = mpsc::channel();
            for _ in 0..workers {
                let sender = sender.clone();
                let (next, started, pending, keys, retry_keys) = (&next, &started, &pending, &keys, &retry_keys);
                let spiceinit = spiceinit.as_str();
                scope.spawn(move || loop {
                    if interrupt::stopped().is_some() {
                        break;
                    }
                    let Some(&index) = pending.get(next.fetch_add(1, Ordering::SeqCst)) else {
                        break;
                    };
                    let job = &jobs[index];
                    let mut run = self.execute(ngspice, job, &job.deck, &keys[index], spiceinit, started);
                    if let (Run::Failed(failure), Some(deck), Some(key)) = (&run, &job.retry, &retry_keys[index]) {
                        if failure.timestep {
                            // the retry's cost includes the run it replaces
                            let spent = failure.cpu_seconds;
                            if let Some(folder) = &failure.folder {
                                let _ = std::fs::remove_dir_all(folder);
                            }
                            run = match self.execute(ngspice, job, deck, key, spiceinit, started) {
                                Run::Done(mut outcome) => {
                                    outcome.retried = true;
                                    outcome.cpu_seconds += spent;
                                    Run::Done(outcome)
                                }
                                Run::Failed(mut again) => {
                                    again.reason = format!("{}, after a retry with a finer step", again.reason);
                                    again.cpu_seconds += spent;
                                    Run::Failed(again)
                                }
                                Run::Stopped => Run::Stopped,
                            };
                        }
                    }
                    let result = match run {
                        Run::Done(outcome) => Ok(outcome),
                        Run::Failed(failure) => Err(failure),
                        Run::Stopped => break,
                    };
                    if sender.send((index, result)).is_err() {
                        break;
                    }
                });
            }
            drop(sender);
            for (index, result) in receiver {
                bar.inc(1);
                match &result {
                    Ok(outcome) => {
                        counts.cpu_seconds += outcome.cpu_seconds;
                        if outcome.retried {
                            counts.retried += 1;
                        }
                    }
                    Err(failure) => counts.cpu_seconds += failure.cpu_seconds,
                }
                results[index] = Some(result);
            }
        });
        counts.started = started.load(Ordering::SeqCst);
        if interrupt::stopped().is_some() {
            bar.finish_and_clear();
        } else {
            bar.finish();
        }
        interrupt::check()?;

        let mut finished = Vec::with_capacity(jobs.len());
        for (result, job) in results.into_iter().zip(jobs) {
            match result {
                Some(result) => finished.push(result),
                None => fail!("{}: the pool returned no outcome", job.label),
            }
        }
        Ok((finished, counts))
    }
}

// one run and its cache entry

impl Pool {
    fn entry(&self, key: &str) -> PathBuf {
        self.cache.join(&key[..2]).join(key)
    }

    /// Runs one deck in a fresh folder of its own, checks it, and stores it in the cache. A failed run keeps
    /// its folder for a look at the deck and its log, marked by a `kept.txt`. A stopped run leaves nothing.
    fn execute(
        &self,
        ngspice: &Path,
        job: &Job,
        deck: &str,
        key: &str,
        spiceinit: &str,
        started: &AtomicUsize,
    ) -> Run {
        if interrupt::stopped().is_some() {
            return Run::Stopped;
        }
        let folder = self
            .runs
            .join(format!("{}-{}", std::process::id(), SEQUENCE.fetch_add(1, Ordering::SeqCst)));
        let mut spawned = false;
        match self.execute_in(&folder, ngspice, job, deck, key, spiceinit, started, &mut spawned) {
            Ok(outcome) => Run::Done(outcome),
            Err(_) if interrupt::stopped().is_some() => {
                let _ = std::fs::remove_dir_all(&folder);
                if spawned {
                    interrupt::count_run();
                }
                Run::Stopped
            }
            Err(mut failure) => {
                match &failure.folder {
                    Some(kept) => {
                        let mark = kept.join(KEPT);
                        if let Err(error) = std::fs::write(&mark, format!("kept after a failed deck: {}\n", failure.brief())) {
                            failure.reason = format!("{} (cannot mark the run folder as kept: {})", failure.reason, io_error(&mark, error));
                        }
                    }
                    // a folder that no message names is of no use
                    None => {
                        let _ = std::fs::remove_dir_all(&folder);
                    }
                }
                Run::Failed(failure)
            }
        }
    }

    #[allow(clippy::too_many_arguments)]
    fn execute_in(
        &self,
        folder: &Path,
        ngspice: &Path,
        job: &Job,
        deck: &str,
        key: &str,
        spiceinit: &str,
        started: &AtomicUsize,
        spawned: &mut bool,
    ) -> std::result::Result<Outcome, Failure> {
        let plain = |error: Error| Failure::plain(&job.label, error);
        if folder.exists() {
            std::fs::remove_dir_all(folder).map_err(|e| plain(io_error(folder, e)))?;
        }
        std::fs::create_dir_all(folder).map_err(|e| plain(io_error(folder, e)))?;
        write_atomic(&folder.join("deck.sp"), deck.as_bytes()).map_err(plain)?;
        write_atomic(&folder.join(".spiceinit"), spiceinit.as_bytes()).map_err(plain)?;

        // ngspice writes its messages and the deck's output to a log of its own (-o). With stdout and
        // stderr sent to one file, a message on the unbuffered stderr could land inside a line of the
        // buffered stdout, as it did in `ubage out_20` of the AOI221x1_ASAP7_75t_R truth deck. The streams
        // keep what comes before the log opens.
        let log_path = folder.join("log.txt");
        let console_path = folder.join("console.txt");
        let console = File::create(&console_path).map_err(|e| plain(io_error(&console_path, e)))?;
        let console_copy = console.try_clone().map_err(|e| plain(io_error(&console_path, e)))?;
        let clock = Instant::now();
        let mut command = Command::new(ngspice);
        command
            .arg("-b")
            .arg("deck.sp")
            .arg("-o")
            .arg("log.txt")
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(Stdio::from(console))
            .stderr(Stdio::from(console_copy));
        let child = interrupt::spawn(&mut command)
            .map_err(|e| plain(Error(format!("cannot start {} in {}: {}", ngspice.display(), folder.display(), e))))?;
        *spawned = true;
        started.fetch_add(1, Ordering::SeqCst);
        let (status, cpu_seconds) =
            child.wait().map_err(|e| plain(Error(format!("waiting for ngspice in {}: {}", folder.display(), e))))?;
        let wall_seconds = clock.elapsed().as_secs_f64();

        let mut bytes = std::fs::read(&console_path).map_err(|e| plain(io_error(&console_path, e)))?;
        match std::fs::read(&log_path) {
            Ok(logged) => bytes.extend(logged),
            // a run that stops before ngspice opens its log leaves the streams alone
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
            Err(error) => return Err(plain(io_error(&log_path, error))),
        }
        let log = String::from_utf8_lossy(&bytes).into_owned();
        let failure = |reason: String, timestep: bool| Failure {
            label: job.label.clone(),
            reason,
            first_error: first_error(&log).map(str::to_string),
            folder: Some(folder.to_path_buf()),
            tail: log_tail(&log),
            timestep,
            cpu_seconds,
        };

        if let Some((reason, timestep)) = abort_reason(status, &log) {
            return Err(failure(reason, timestep));
        }
        let measures = parse_measures(&log, &job.measures).map_err(|reason| failure(reason, false))?;
        let mut files = BTreeMap::new();
        for name in &job.outputs {
            let path = folder.join(name);
            match std::fs::read(&path) {
                Ok(bytes) => {
                    files.insert(name.clone(), bytes);
                }
                Err(e) => return Err(failure(format!("declared output {} cannot be read ({})", name, e), false)),
            }
        }

        let outcome = Outcome {
            measures,
            log,
            files,
            cached: false,
            cpu_seconds,
            wall_seconds,
            key: key.to_string(),
            retried: false,
        };
        interrupt::check().map_err(plain)?;
        self.store(key, job, deck, &outcome).map_err(plain)?;
        std::fs::remove_dir_all(folder).map_err(|e| plain(io_error(folder, e)))?;
        Ok(outcome)
    }

    /// Writes the entry in a temporary folder, manifest last, and renames it into place.
    fn store(&self, key: &str, job: &Job, deck: &str, outcome: &Outcome) -> Result<()> {
        let entry = self.entry(key);
        let shard = entry.parent().unwrap_or(&self.cache);
        let temporary = shard.join(format!(
            ".{}.{}-{}.tmp",
            key,
            std::process::id(),
            SEQUENCE.fetch_add(1, Ordering::SeqCst)
        ));
        std::fs::create_dir_all(&temporary).map_err(|e| io_error(&temporary, e))?;
        let stored = Self::store_in(&temporary, &entry, job, deck, outcome);
        if stored.is_err() {
            let _ = std::fs::remove_dir_all(&temporary);
        }
        stored
    }

    fn store_in(temporary: &Path, entry: &Path, job: &Job, deck: &str, outcome: &Outcome) -> Result<()> {
        let measures = serde_json::to_vec_pretty(&outcome.measures)
            .map_err(|e| Error(format!("{}: cannot encode measurements: {}", job.label, e)))?;
        let mut contents: Vec<(String, &[u8])> = vec![
            ("measures.json".to_string(), &measures),
            ("log.txt".to_string(), outcome.log.as_bytes()),
            ("deck.sp".to_string(), deck.as_bytes()),
        ];
        for (name, bytes) in &outcome.files {
            contents.push((format!("files/{}", name), bytes));
        }
        let mut sums = String::new();
        for (name, bytes) in &contents {
            write_atomic(&temporary.join(name), bytes)?;
            sums.push_str(&format!("{}  {}\n", hex(&Sha256::digest(bytes)), name));
        }
        write_atomic(&temporary.join("sha256sums"), sums.as_bytes())?;

        // Another process may have stored the same deck meanwhile, and its entry serves as well
        if let Err(error) = std::fs::rename(temporary, entry) {
            let _ = std::fs::remove_dir_all(temporary);
            if !entry.join("sha256sums").is_file() {
                return Err(io_error(entry, error));
            }
        }
        Ok(())
    }
}

// what stopped processes left

/// Folders that stopped processes left, as one pool start removed them.
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct Leftovers {
    pub run_folders: usize,
    pub cache_folders: usize,
    /// folders that could not be read or removed, each with the reason
    pub errors: Vec<String>,
}

/// Cache and run folders whose leftovers this process has removed.
static CLEARED: Mutex<BTreeSet<(PathBuf, PathBuf)>> = Mutex::new(BTreeSet::new());

impl Pool {
    /// Removes the leftovers of this pool's folders at their first pool start in the process. Later starts
    /// could only find what this process itself is writing, and would read every cache shard again.
    fn clear_leftovers_once(&self) {
        let first = CLEARED
            .lock()
            .unwrap_or_else(std::sync::PoisonError::into_inner)
            .insert((self.cache.clone(), self.runs.clone()));
        if !first {
            return;
        }
        let leftovers = clear_leftovers(&self.cache, &self.runs);
        let count = |count: usize, what: &str| format!("{count} {what}{}", if count == 1 { "" } else { "s" });
        if leftovers.run_folders + leftovers.cache_folders > 0 {
            eprintln!(
                "note: removed {} from {} and {} from {}, left by processes no longer running",
                count(leftovers.run_folders, "run folder"),
                self.runs.display(),
                count(leftovers.cache_folders, "temporary cache folder"),
                self.cache.display()
            );
        }
        for error in &leftovers.errors {
            eprintln!("warning: a leftover folder stays: {error}");
        }
    }
}

/// Removes what a stopped, killed or full-disk process left in the cache and run folders:
///
/// - temporary cache folders (`SHARD/.KEY.PID-SEQ.tmp`), which `Pool::store` fills and then renames into
///   place, so that one found later was never finished
/// - run folders (`PID-SEQ`) of runs that a killed process left going, or whose deck it could not write
///
/// Either is removed only when process PID is no longer alive, because a live process may still be writing
/// it. A run folder kept after a failed deck holds a `kept.txt` and stays, because its failure message
/// names it for a look at the deck and log. Names of any other form are left alone. Note that the check of
/// PID holds only while every process using the folders runs on this machine in one pid namespace, and that
/// a pid taken again by a new process keeps its folders until that process ends.
pub fn clear_leftovers(cache: &Path, runs: &Path) -> Leftovers {
    let mut leftovers = Leftovers::default();
    let remove = |folder: &Path, errors: &mut Vec<String>| match std::fs::remove_dir_all(folder) {
        Ok(()) => true,
        Err(error) => {
            errors.push(io_error(folder, error).0);
            false
        }
    };

    // run folders
    for (folder, name) in subfolders(runs, &mut leftovers.errors) {
        let Some(pid) = run_folder_pid(&name) else { continue };
        if alive(pid) || std::fs::symlink_metadata(folder.join(KEPT)).is_ok() {
            continue;
        }
        if remove(&folder, &mut leftovers.errors) {
            leftovers.run_folders += 1;
        }
    }

    // temporary cache folders
    for (shard, shard_name) in subfolders(cache, &mut leftovers.errors) {
        if shard_name.len() != 2 || !shard_name.chars().all(|c| c.is_ascii_hexdigit()) {
            continue;
        }
        for (folder, name) in subfolders(&shard, &mut leftovers.errors) {
            let Some(pid) = temporary_pid(&name, &shard_name) else { continue };
            if alive(pid) {
                continue;
            }
            if remove(&folder, &mut leftovers.errors) {
                leftovers.cache_folders += 1;
            }
        }
    }
    leftovers
}

/// Folders directly inside `parent`, with their names; none when `parent` does not exist.
fn subfolders(parent: &Path, errors: &mut Vec<String>) -> Vec<(PathBuf, String)> {
    let entries = match std::fs::read_dir(parent) {
        Ok(entries) => entries,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Vec::new(),
        Err(error) => {
            errors.push(io_error(parent, error).0);
            return Vec::new();
        }
    };
    let mut found = Vec::new();
    for entry in entries {
        let entry = match entry {
            Ok(entry) => entry,
            Err(error) => {
                errors.push(io_error(parent, error).0);
                continue;
            }
        };
        let is_folder = entry.file_type().map(|kind| kind.is_dir()).unwrap_or(false);
        if let (true, Some(name)) = (is_folder, entry.file_name().to_str()) {
            found.push((entry.path(), name.to_string()));
        }
    }
    found
}

/// The process id of a run folder named `PID-SEQ`.
fn run_folder_pid(name: &str) -> Option<libc::pid_t> {
    let (pid, sequence) = name.split_once('-')?;
    let digits = |text: &str| !text.is_empty() && text.bytes().all(|byte| byte.is_ascii_digit());
    if !digits(pid) || !digits(sequence) {
        return None;
    }
    pid.parse().ok().filter(|pid| *pid > 0)
}

/// The process id of a temporary cache folder named `.KEY.PID-SEQ.tmp` in the shard of its key.
fn temporary_pid(name: &str, shard: &str) -> Option<libc::pid_t> {
    let inner = name.strip_prefix('.')?.strip_suffix(".tmp")?;
    let (key, run) = inner.split_once('.')?;
    let hex = key.len() == 64 && key.bytes().all(|byte| byte.is_ascii_digit() || (b'a'..=b'f').contains(&byte));
    if !hex || !key.starts_with(shard) {
        return None;
    }
    run_folder_pid(run)
}

/// Whether a process of this id exists, which `kill` with signal 0 asks without signalling it.
fn alive(pid: libc::pid_t) -> bool {
    if pid <= 0 {
        return true;
    }
    // SAFETY: signal 0 sends nothing
    let found = unsafe { libc::kill(pid, 0) };
    found == 0 || std::io::Error::last_os_error().raw_os_error() == Some(libc::EPERM)
}

enum Lookup {
    Missing,
    Hit(Outcome),
    Damaged(String),
}

/// Reads a cache entry and checks every file against its manifest.
fn load_entry(entry: &Path, job: &Job) -> Lookup {
    match std::fs::symlink_metadata(entry) {
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Lookup::Missing,
        Err(e) => return Lookup::Damaged(e.to_string()),
        Ok(_) => {}
    }
    let manifest = match std::fs::read_to_string(entry.join("sha256sums")) {
        Ok(text) => text,
        Err(e) => return Lookup::Damaged(format!("sha256sums: {}", e)),
    };

    let mut contents: BTreeMap<String, Vec<u8>> = BTreeMap::new();
    for line in manifest.lines() {
        let Some((sum, name)) = line.split_once("  ") else {
            return Lookup::Damaged(format!("sha256sums: garbled line `{}`", line));
        };
        let path = entry.join(name);
        let bytes = match std::fs::read(&path) {
            Ok(bytes) => bytes,
            Err(e) => return Lookup::Damaged(format!("{}: {}", name, e)),
        };
        if hex(&Sha256::digest(&bytes)) != sum {
            return Lookup::Damaged(format!("{} does not match its checksum", name));
        }
        contents.insert(name.to_string(), bytes);
    }

    let Some(encoded) = contents.get("measures.json") else {
        return Lookup::Damaged("measures.json is not in the manifest".into());
    };
    let measures: BTreeMap<String, f64> = match serde_json::from_slice(encoded) {
        Ok(measures) => measures,
        Err(e) => return Lookup::Damaged(format!("measures.json: {}", e)),
    };
    let stored: BTreeSet<&String> = measures.keys().collect();
    let declared: BTreeSet<&String> = job.measures.iter().collect();
    if stored != declared {
        return Lookup::Damaged("measures.json does not hold exactly the declared measurements".into());
    }
    if let Some((name, _)) = measures.iter().find(|(_, value)| !value.is_finite()) {
        return Lookup::Damaged(format!("measurement {} is not a finite number", name));
    }
    let Some(log) = contents.get("log.txt") else {
        return Lookup::Damaged("log.txt is not in the manifest".into());
    };
    let log = String::from_utf8_lossy(log).into_owned();

    let mut files = BTreeMap::new();
    for name in &job.outputs {
        match contents.remove(&format!("files/{}", name)) {
            Some(bytes) => {
                files.insert(name.clone(), bytes);
            }
            None => return Lookup::Damaged(format!("declared output {} is not in the manifest", name)),
        }
    }

    Lookup::Hit(Outcome {
        measures,
        log,
        files,
        cached: true,
        ..Outcome::default()
    })
}

/// The first line of `ngspice -v` that names ngspice, such as `** ngspice-45 : Circuit level simulation program`.
fn ngspice_version(ngspice: &Path) -> Result<String> {
    let cannot = |e: std::io::Error| Error(format!("cannot run {} -v: {}", ngspice.display(), e));
    let mut command = Command::new(ngspice);
    command.arg("-v").stdin(Stdio::null()).stdout(Stdio::piped());
    let mut child = interrupt::spawn(&mut command).map_err(cannot)?;
    let mut bytes = Vec::new();
    if let Some(mut stdout) = child.stdout() {
        stdout.read_to_end(&mut bytes).map_err(cannot)?;
    }
    let (status, _) = child.wait().map_err(cannot)?;
    if !status.success() {
        fail!("{} -v failed with {}", ngspice.display(), status);
    }
    let text = String::from_utf8_lossy(&bytes);
    match text.lines().find(|line| line.contains("ngspice")) {
        Some(line) => Ok(line.trim().to_string()),
        None => fail!("{} -v printed no line naming ngspice", ngspice.display()),
    }
}

/// Declared outputs must stay inside the run folder.
fn check_outputs(job: &Job) -> Result<()> {
    for name in &job.outputs {
        let path = Path::new(name);
        let plain = !name.is_empty() && path.components().all(|c| matches!(c, Component::Normal(_)));
        if !plain {
            fail!("{}: declared output `{}` is not a plain path inside the run folder", job.label, name);
        }
    }
    Ok(())
}

/// SHA-256 over the deck, each include's content, the ngspice version, the `.spiceinit` and the OSDI
/// library. Every field is preceded by its length so that no two inputs run together.
///
/// Each include's path is replaced in the deck by its place in the list, so an include is keyed by its
/// content and not by its folder. A study that writes the same netlist into a folder of its own then finds
/// the main build's entry.
fn cache_key(
    job: &Job,
    deck: &str,
    version: &str,
    spiceinit: &str,
    osdi_digest: &[u8; 32],
    digests: &mut HashMap<PathBuf, [u8; 32]>,
) -> Result<String> {
    let mut hasher = Sha256::new();
    let mut field = |bytes: &[u8]| {
        hasher.update((bytes.len() as u64).to_le_bytes());
        hasher.update(bytes);
    };
    field(keyed_deck(deck, &job.includes).as_bytes());
    for path in &job.includes {
        let digest = file_digest(digests, path)
            .map_err(|e| Error(format!("{}: include {} cannot be read: {}", job.label, path.display(), e)))?;
        field(&digest);
    }
    field(version.as_bytes());
    field(spiceinit.as_bytes());
    field(osdi_digest);
    Ok(hex(&hasher.finalize()))
}

/// The deck with every include's path replaced by `{include N}`. Longer paths go first, so that no path is
/// cut out of a longer one that begins with it.
fn keyed_deck(deck: &str, includes: &[PathBuf]) -> String {
    let mut names: Vec<(usize, String)> =
        includes.iter().enumerate().map(|(index, path)| (index, path.to_string_lossy().into_owned())).collect();
    names.sort_by_key(|(_, name)| std::cmp::Reverse(name.len()));
    let mut keyed = deck.to_string();
    for (index, name) in names.iter().filter(|(_, name)| !name.is_empty()) {
        keyed = keyed.replace(name.as_str(), &format!("{{include {index}}}"));
    }
    keyed
}

/// Hashes each file once per pool run, because every deck of a cell includes the same netlist.
fn file_digest(digests: &mut HashMap<PathBuf, [u8; 32]>, path: &Path) -> std::io::Result<[u8; 32]> {
    if let Some(digest) = digests.get(path) {
        return Ok(*digest);
    }
    let digest: [u8; 32] = Sha256::digest(std::fs::read(path)?).into();
    digests.insert(path.to_path_buf(), digest);
    Ok(digest)
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{:02x}", byte)).collect()
}

/// Why ngspice's run counts as aborted, if it does, and whether a timestep too small stopped it.
fn abort_reason(status: ExitStatus, log: &str) -> Option<(String, bool)> {
    let abort = log.lines().find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.contains("aborted") || lower.contains("timestep too small") || lower.contains("could not be simulated")
    });
    let timestep = log.lines().any(|line| line.to_ascii_lowercase().contains("timestep too small"));
    let reason = match (status.success(), abort) {
        (true, None) => return None,
        (true, Some(line)) => format!("ngspice aborted a simulation (`{}`)", line.trim()),
        (false, None) => format!("ngspice ended with {}", status),
        (false, Some(line)) => format!("ngspice ended with {} (`{}`)", status, line.trim()),
    };
    Some((reason, timestep))
}

/// Collects the `ubage NAME VALUE` lines and checks them against the declared names.
fn parse_measures(log: &str, declared: &[String]) -> std::result::Result<BTreeMap<String, f64>, String> {
    let mut measures = BTreeMap::new();
    for line in log.lines() {
        let mut words = line.split_whitespace();
        if words.next() != Some("ubage") {
            continue;
        }
        let Some(name) = words.next() else {
            return Err(format!("line `{}` names no measurement", line.trim()));
        };
        if !declared.iter().any(|d| d == name) {
            return Err(format!("measurement {} is printed by the deck but not declared", name));
        }
        let Some(text) = words.next() else {
            return Err(format!("measurement {} has no value, so its meas failed", name));
        };
        if words.next().is_some() {
            return Err(format!("measurement {} is garbled (`{}`)", name, line.trim()));
        }
        let value: f64 = match text.parse() {
            Ok(value) if f64::is_finite(value) => value,
            _ => return Err(format!("measurement {} has the value `{}`, which is not a finite number", name, text)),
        };
        if measures.insert(name.to_string(), value).is_some() {
            return Err(format!("measurement {} is printed twice", name));
        }
    }
    for name in declared {
        if !measures.contains_key(name) {
            return Err(format!("measurement {} is missing", name));
        }
    }
    Ok(measures)
}

/// The first error ngspice printed, which later errors often only follow from.
fn first_error(log: &str) -> Option<&str> {
    log.lines().map(str::trim).find(|line| line.starts_with("Error"))
}

fn log_tail(log: &str) -> String {
    let lines: Vec<&str> = log.lines().filter(|line| !line.trim().is_empty()).collect();
    let start = lines.len().saturating_sub(LOG_TAIL);
    let mut tail = String::from("last lines of log.txt:\n");
    for line in &lines[start..] {
        tail.push_str("  ");
        tail.push_str(line);
        tail.push('\n');
    }
    tail
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::os::unix::process::ExitStatusExt;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn include_paths_leave_the_keyed_deck() {
        let includes = [PathBuf::from("/a/cell.sp"), PathBuf::from("/a/cell.sp.1"), PathBuf::from("/m/models.pm")];
        let deck = ".include /m/models.pm\n.include /a/cell.sp.1\n.include /a/cell.sp\n";
        assert_eq!(keyed_deck(deck, &includes), ".include {include 2}\n.include {include 1}\n.include {include 0}\n");
        let moved = [PathBuf::from("/b/step/cell.sp"), PathBuf::from("/b/step/cell.sp.1"), PathBuf::from("/m/models.pm")];
        let deck_moved = ".include /m/models.pm\n.include /b/step/cell.sp.1\n.include /b/step/cell.sp\n";
        assert_eq!(keyed_deck(deck_moved, &moved), keyed_deck(deck, &includes));
        // the same files in the other order are another deck
        let swapped = ".include /m/models.pm\n.include /a/cell.sp\n.include /a/cell.sp.1\n";
        assert_ne!(keyed_deck(swapped, &includes), keyed_deck(deck, &includes));
    }

    #[test]
    fn first_error_is_the_earliest() {
        let log = "Note: start\nError: &cap_1: no such variable.\nubage a 1\nError: &t2_1: no such variable.\n";
        assert_eq!(first_error(log), Some("Error: &cap_1: no such variable."));
        assert_eq!(first_error("Note: start\nubage a 1\n"), None);
    }

    #[test]
    fn measures_parse() {
        let log = "tfall = 9.4e-12\nubage tfall 9.40808E-12\nubage vmin 0.0632203\nNote: done\n";
        let measures = parse_measures(log, &names(&["tfall", "vmin"])).unwrap();
        assert_eq!(measures["tfall"], 9.40808e-12);
        assert_eq!(measures["vmin"], 0.0632203);
    }

    #[test]
    fn failed_meas_is_an_error() {
        let error = parse_measures("ubage d9 \n", &names(&["d9"])).unwrap_err();
        assert!(error.contains("d9") && error.contains("no value"), "{}", error);
    }

    #[test]
    fn missing_measure_is_an_error() {
        let error = parse_measures("ubage a 1\n", &names(&["a", "b"])).unwrap_err();
        assert!(error.contains("measurement b is missing"), "{}", error);
    }

    #[test]
    fn undeclared_measure_is_an_error() {
        let error = parse_measures("ubage a 1\nubage c 2\n", &names(&["a"])).unwrap_err();
        assert!(error.contains("c is printed by the deck but not declared"), "{}", error);
    }

    #[test]
    fn garbled_values_are_errors() {
        for text in ["1.2.3", "nan", "inf", "-inf", "1e999", "12ps", "1 2"] {
            let log = format!("ubage a {}\n", text);
            let error = parse_measures(&log, &names(&["a"])).unwrap_err();
            assert!(error.contains("measurement a"), "{}: {}", text, error);
        }
    }

    #[test]
    fn repeated_measure_is_an_error() {
        let error = parse_measures("ubage a 1\nubage a 1\n", &names(&["a"])).unwrap_err();
        assert!(error.contains("printed twice"), "{}", error);
    }

    #[test]
    fn bare_prefix_is_an_error() {
        assert!(parse_measures("ubage\n", &names(&["a"])).is_err());
    }

    #[test]
    fn aborts_are_recognised() {
        let clean = ExitStatus::from_raw(0);
        assert_eq!(abort_reason(clean, "ubage a 1\n"), None);
        assert!(abort_reason(ExitStatus::from_raw(1 << 8), "").is_some());
        assert!(abort_reason(ExitStatus::from_raw(9), "").is_some());
        for (line, timestep) in [
            ("doAnalyses: TRAN:  Timestep too small; time = 1e-09", true),
            ("Error: Transient op failed, timestep too small", true),
            ("run simulation(s) aborted", false),
            ("Error: The operating point could not be simulated successfully.", false),
        ] {
            let (_, found) = abort_reason(clean, line).expect(line);
            assert_eq!(found, timestep, "{}", line);
        }
    }

    #[test]
    fn brief_names_deck_reason_and_first_error() {
        let mut failure = Failure::plain("AO21x1 delay B state 2 slew 160", Error("ngspice ended with exit status: 1\nmore".into()));
        assert_eq!(failure.brief(), "AO21x1 delay B state 2 slew 160: ngspice ended with exit status: 1");
        failure.first_error = Some("Error: measure delay_a_6 out of interval".into());
        assert!(failure.brief().ends_with("; first error: Error: measure delay_a_6 out of interval"), "{}", failure.brief());
    }

    #[test]
    fn outputs_stay_in_the_run_folder() {
        let job = |output: &str| Job {
            label: "INVx1 test".into(),
            deck: String::new(),
            includes: Vec::new(),
            measures: Vec::new(),
            outputs: vec![output.to_string()],
            retry: None,
        };
        assert!(check_outputs(&job("stress.tsv")).is_ok());
        assert!(check_outputs(&job("wave/out.txt")).is_ok());
        for bad in ["", "/tmp/out.txt", "../out.txt", "./out.txt"] {
            assert!(check_outputs(&job(bad)).is_err(), "{}", bad);
        }
    }

    #[test]
    fn tail_keeps_the_last_lines() {
        let log: String = (0..50).map(|n| format!("line {}\n\n", n)).collect();
        let tail = log_tail(&log);
        assert!(tail.contains("line 49") && tail.contains("line 30"));
        assert!(!tail.contains("line 29\n"));
    }

    #[test]
    fn leftover_names_give_their_process() {
        assert_eq!(run_folder_pid("4242-17"), Some(4242));
        for name in ["4242", "4242-", "-17", "0-17", "abc-1", "42a-1", "4242-1-2", "99999999999-1", " 42-1"] {
            assert_eq!(run_folder_pid(name), None, "{name}");
        }
        let key = format!("ab{}", "0".repeat(62));
        assert_eq!(temporary_pid(&format!(".{key}.4242-3.tmp"), "ab"), Some(4242));
        assert_eq!(temporary_pid(&format!(".{key}.4242-3.tmp"), "cd"), None);
        assert_eq!(temporary_pid(&format!(".{key}.4242.tmp"), "ab"), None);
        assert_eq!(temporary_pid(&format!("{key}.4242-3.tmp"), "ab"), None);
        assert_eq!(temporary_pid(&format!(".{key}.4242-3"), "ab"), None);
        assert_eq!(temporary_pid(&format!(".{}.4242-3.tmp", &key[1..]), "ab"), None);
        assert_eq!(temporary_pid(&format!(".{}.4242-3.tmp", key.to_uppercase()), "AB"), None);
    }

    /// The pid of a child that has ended and been reaped.
    fn dead_pid() -> libc::pid_t {
        let mut child = Command::new("true").spawn().unwrap();
        let pid = child.id() as libc::pid_t;
        child.wait().unwrap();
        pid
    }

    #[test]
    fn liveness_of_a_process() {
        assert!(alive(std::process::id() as libc::pid_t));
        assert!(!alive(dead_pid()));
    }

    #[test]
    fn leftovers_of_dead_processes_go_and_the_rest_stays() {
        let folder = std::env::temp_dir().join(format!("ubage-leftovers-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let (cache, runs) = (folder.join("cache"), folder.join("runs"));
        let (dead, own) = (dead_pid(), std::process::id());
        let key = format!("5e{}", "7".repeat(62));
        let make = |path: PathBuf| {
            std::fs::create_dir_all(&path).unwrap();
            std::fs::write(path.join("log.txt"), "partial\n").unwrap();
            path
        };

        let gone = [
            make(runs.join(format!("{dead}-0"))),
            make(runs.join(format!("{dead}-12"))),
            make(cache.join("5e").join(format!(".{key}.{dead}-4.tmp"))),
        ];
        let kept = make(runs.join(format!("{dead}-3")));
        std::fs::write(kept.join(KEPT), "kept after a failed deck: INVx1 test: failed\n").unwrap();
        let stays = [
            kept,
            make(runs.join(format!("{own}-5"))),
            make(runs.join("notes")),
            make(cache.join("5e").join(format!(".{key}.{own}-6.tmp"))),
            make(cache.join("5e").join(&key)),
            make(cache.join("xx").join(format!(".{key}.{dead}-4.tmp"))),
        ];
        std::fs::write(runs.join(format!("{dead}-9")), "a file, not a folder\n").unwrap();

        let leftovers = clear_leftovers(&cache, &runs);
        assert_eq!(leftovers, Leftovers { run_folders: 2, cache_folders: 1, errors: Vec::new() });
        for path in &gone {
            assert!(!path.exists(), "{} stays", path.display());
        }
        for path in &stays {
            assert!(path.join("log.txt").is_file(), "{} is gone", path.display());
        }
        assert!(runs.join(format!("{dead}-9")).is_file());

        // a second pass finds nothing, and missing folders are no error
        assert_eq!(clear_leftovers(&cache, &runs), Leftovers::default());
        assert_eq!(clear_leftovers(&folder.join("none"), &folder.join("none")), Leftovers::default());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
