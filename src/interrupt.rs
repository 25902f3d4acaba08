use std::io;
use std::os::unix::process::ExitStatusExt;
use std::process::{Child, ChildStdout, Command, ExitStatus};
use std::sync::atomic::{AtomicI32, AtomicUsize, Ordering::SeqCst};
use std::sync::OnceLock;

use crate::{Error, Result};

/// Children held at once, over every pool of the process.
pub const SLOTS: usize = 256;

/// A slot taken for a child that is being spawned, before its pid is known.
const CLAIMED: i32 = -1;

/// The signal that stopped the process, and the children it must kill.
///
/// The signal handler only stores the signal and sends SIGKILL to every pid of the table, because atomics and
/// `kill` are all that is async-signal-safe here. A pid stays in the table from spawn until the child has
/// exited and before it is reaped, so the handler never signals a pid that the system has given to another
/// process. A child spawned just after the signal finds the signal stored once its pid is in the table, and
/// is killed by the thread that spawned it.
pub struct Stop {
    signal: AtomicI32,
    children: [AtomicI32; SLOTS],
    runs: AtomicUsize,
}

/// How a process was stopped.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Stopped {
    pub signal: i32,
    /// ngspice runs that were going when the signal came, and whose results were thrown away
    pub runs: usize,
}

impl Stopped {
    pub fn name(&self) -> String {
        match self.signal {
            libc::SIGTERM => "SIGTERM".to_string(),
            libc::SIGINT => "SIGINT".to_string(),
            other => format!("signal {other}"),
        }
    }

    /// 128 and the signal number, as a shell reports a process that a signal ended.
    pub fn exit_code(&self) -> i32 {
        128 + self.signal
    }
}

impl std::fmt::Display for Stopped {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let runs = if self.runs == 1 { "run" } else { "runs" };
        write!(f, "stopped by {}, {} ngspice {runs} stopped", self.name(), self.runs)
    }
}

impl Stop {
    pub const fn new() -> Stop {
        Stop { signal: AtomicI32::new(0), children: [const { AtomicI32::new(0) }; SLOTS], runs: AtomicUsize::new(0) }
    }

    /// Stores the first signal and kills every child in the table. Called from the signal handler.
    pub fn stop(&self, signal: i32) {
        let _ = self.signal.compare_exchange(0, signal, SeqCst, SeqCst);
        for slot in &self.children {
            let pid = slot.load(SeqCst);
            // pid 0 and -1 would signal the process group and every process
            if pid > 0 {
                // SAFETY: kill is async-signal-safe and takes no pointer
                unsafe { libc::kill(pid, libc::SIGKILL) };
            }
        }
    }

    pub fn stopped(&self) -> Option<Stopped> {
        match self.signal.load(SeqCst) {
            0 => None,
            signal => Some(Stopped { signal, runs: self.runs.load(SeqCst) }),
        }
    }

    /// Counts a run whose result was thrown away because of the signal.
    pub fn count_run(&self) {
        self.runs.fetch_add(1, SeqCst);
    }

    /// Spawns the command with its pid in the table, so that a signal kills it.
    pub fn spawn(&self, command: &mut Command) -> io::Result<Held<'_>> {
        let Some(slot) = self.children.iter().find(|slot| slot.compare_exchange(0, CLAIMED, SeqCst, SeqCst).is_ok()) else {
            return Err(io::Error::other(format!("more than {SLOTS} children at once")));
        };
        let child = match command.spawn() {
            Ok(child) => child,
            Err(error) => {
                slot.store(0, SeqCst);
                return Err(error);
            }
        };
        let pid = child.id() as libc::pid_t;
        slot.store(pid, SeqCst);
        let mut held = Held { child, slot, pid, reaped: false };

        // a signal that came before the pid was stored found nothing to kill
        if self.signal.load(SeqCst) != 0 {
            held.kill();
        }
        Ok(held)
    }
}

impl Default for Stop {
    fn default() -> Stop {
        Stop::new()
    }
}

/// A child whose pid is in the stop table until it has exited.
pub struct Held<'a> {
    child: Child,
    slot: &'a AtomicI32,
    pid: libc::pid_t,
    reaped: bool,
}

impl Held<'_> {
    pub fn id(&self) -> u32 {
        self.child.id()
    }

    pub fn stdout(&mut self) -> Option<ChildStdout> {
        self.child.stdout.take()
    }

    fn kill(&mut self) {
        // SAFETY: the pid is our own child, not reaped yet
        unsafe { libc::kill(self.pid, libc::SIGKILL) };
    }

    /// Waits for the child to end, takes its pid out of the table, and reaps it with `wait4`, which also
    /// gives its user and system time.
    pub fn wait(mut self) -> io::Result<(ExitStatus, f64)> {
        self.finish()
    }

    fn finish(&mut self) -> io::Result<(ExitStatus, f64)> {
        self.reaped = true;

        // WNOWAIT leaves the child a zombie, so its pid cannot be given to another process while the table holds it
        loop {
            // SAFETY: siginfo_t is plain data, and zero is a valid value for every field
            let mut info: libc::siginfo_t = unsafe { std::mem::zeroed() };
            // SAFETY: info is a live local, and pid is our own unreaped child
            let found = unsafe { libc::waitid(libc::P_PID, self.pid as libc::id_t, &mut info, libc::WEXITED | libc::WNOWAIT) };
            if found == 0 {
                break;
            }
            let error = io::Error::last_os_error();
            if error.kind() != io::ErrorKind::Interrupted {
                self.slot.store(0, SeqCst);
                return Err(error);
            }
        }
        self.slot.store(0, SeqCst);

        let mut status: libc::c_int = 0;
        // SAFETY: rusage is plain data, and zero is a valid value for every field
        let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
        loop {
            // SAFETY: both pointers refer to live locals, and pid is our own unreaped child
            let reaped = unsafe { libc::wait4(self.pid, &mut status, 0, &mut usage) };
            if reaped == self.pid {
                break;
            }
            let error = io::Error::last_os_error();
            if error.kind() != io::ErrorKind::Interrupted {
                return Err(error);
            }
        }
        let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
        Ok((ExitStatus::from_raw(status), seconds(usage.ru_utime) + seconds(usage.ru_stime)))
    }
}

impl Drop for Held<'_> {
    /// A child left without a wait is killed and reaped, so that none outlives its holder.
    fn drop(&mut self) {
        if !self.reaped {
            self.kill();
            let _ = self.finish();
        }
    }
}

// the process's own table and its handler

static STOP: Stop = Stop::new();

static ARMED: OnceLock<std::result::Result<(), String>> = OnceLock::new();

extern "C" fn on_signal(signal: libc::c_int) {
    // SAFETY: errno is thread-local, and kill in the handler must not change it for the interrupted code
    let errno = unsafe { *libc::__errno_location() };
    STOP.stop(signal);
    // SAFETY: as above
    unsafe { *libc::__errno_location() = errno };
}

/// Installs the handler of SIGTERM and SIGINT for the rest of the process. A signal that the process was
/// started with ignored (as `nohup` does) stays ignored.
pub fn arm() -> Result<()> {
    let armed = ARMED.get_or_init(|| {
        for signal in [libc::SIGTERM, libc::SIGINT] {
            // SAFETY: sigaction is plain data, and zero is a valid value for every field
            let mut old: libc::sigaction = unsafe { std::mem::zeroed() };
            // SAFETY: a null new action only reads the present one into old
            if unsafe { libc::sigaction(signal, std::ptr::null(), &mut old) } != 0 {
                return Err(format!("cannot read the action of signal {signal}: {}", io::Error::last_os_error()));
            }
            if old.sa_sigaction == libc::SIG_IGN {
                continue;
            }
            // SAFETY: as above
            let mut action: libc::sigaction = unsafe { std::mem::zeroed() };
            action.sa_sigaction = on_signal as extern "C" fn(libc::c_int) as libc::sighandler_t;
            action.sa_flags = libc::SA_RESTART;
            // SAFETY: both pointers refer to live locals
            let installed = unsafe { libc::sigemptyset(&mut action.sa_mask) == 0 && libc::sigaction(signal, &action, std::ptr::null_mut()) == 0 };
            if !installed {
                return Err(format!("cannot install the handler of signal {signal}: {}", io::Error::last_os_error()));
            }
        }
        Ok(())
    });
    armed.clone().map_err(Error)
}

/// How the process was stopped, if a signal came.
pub fn stopped() -> Option<Stopped> {
    STOP.stopped()
}

/// Fails once a signal came, so that nothing starts or is written after it.
pub fn check() -> Result<()> {
    match stopped() {
        Some(stop) => Err(Error(format!("{stop}, nothing written"))),
        None => Ok(()),
    }
}

pub fn spawn(command: &mut Command) -> io::Result<Held<'static>> {
    STOP.spawn(command)
}

pub fn count_run() {
    STOP.count_run();
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::process::Stdio;

    /// A child that runs until it is killed or its input closes.
    fn waiting() -> Command {
        let mut command = Command::new("cat");
        command.stdin(Stdio::piped()).stdout(Stdio::null());
        command
    }

    fn held(stop: &Stop) -> usize {
        stop.children.iter().filter(|slot| slot.load(SeqCst) != 0).count()
    }

    /// Whether the child has ended within a bounded count of polls, without reaping it. One that has not is
    /// killed, so that the test fails instead of waiting on it.
    fn ended(child: &mut Held) -> bool {
        for _ in 0..2000 {
            // SAFETY: siginfo_t is plain data, and zero is a valid value for every field
            let mut info: libc::siginfo_t = unsafe { std::mem::zeroed() };
            let options = libc::WEXITED | libc::WNOHANG | libc::WNOWAIT;
            // SAFETY: info is a live local, and the pid is our own unreaped child
            let found = unsafe { libc::waitid(libc::P_PID, child.pid as libc::id_t, &mut info, options) };
            // SAFETY: waitid filled info, and si_pid stays 0 while the child goes on
            if found == 0 && unsafe { info.si_pid() } == child.pid {
                return true;
            }
            std::thread::sleep(std::time::Duration::from_millis(1));
        }
        child.kill();
        false
    }

    #[test]
    fn stop_kills_every_held_child() {
        let stop = Stop::new();
        let first = stop.spawn(&mut waiting()).unwrap();
        let second = stop.spawn(&mut waiting()).unwrap();
        assert_eq!(held(&stop), 2);
        assert_eq!(stop.stopped(), None);

        stop.stop(libc::SIGTERM);
        for mut child in [first, second] {
            assert!(ended(&mut child), "a held child goes on after the stop");
            let (status, _) = child.wait().unwrap();
            assert_eq!(status.signal(), Some(libc::SIGKILL));
        }
        assert_eq!(held(&stop), 0);
        assert_eq!(stop.stopped(), Some(Stopped { signal: libc::SIGTERM, runs: 0 }));
    }

    #[test]
    fn child_spawned_after_the_signal_is_killed() {
        let stop = Stop::new();
        stop.stop(libc::SIGINT);
        let mut child = stop.spawn(&mut waiting()).unwrap();
        assert!(ended(&mut child), "a child spawned after the stop goes on");
        let (status, _) = child.wait().unwrap();
        assert_eq!(status.signal(), Some(libc::SIGKILL));
        assert_eq!(held(&stop), 0);
    }

    #[test]
    fn first_signal_is_kept_and_runs_are_counted() {
        let stop = Stop::new();
        stop.stop(libc::SIGINT);
        stop.stop(libc::SIGTERM);
        stop.count_run();
        stop.count_run();
        let stopped = stop.stopped().unwrap();
        assert_eq!((stopped.signal, stopped.runs, stopped.exit_code()), (libc::SIGINT, 2, 130));
        assert_eq!(stopped.to_string(), "stopped by SIGINT, 2 ngspice runs stopped");
        assert_eq!(Stopped { signal: libc::SIGTERM, runs: 1 }.to_string(), "stopped by SIGTERM, 1 ngspice run stopped");
    }

    #[test]
    fn child_that_ends_leaves_no_pid() {
        let stop = Stop::new();
        let child = stop.spawn(Command::new("true").stdout(Stdio::null())).unwrap();
        let (status, _) = child.wait().unwrap();
        assert!(status.success());
        assert_eq!(held(&stop), 0);
    }

    #[test]
    fn dropped_child_is_killed_and_reaped() {
        let stop = Stop::new();
        let child = stop.spawn(&mut waiting()).unwrap();
        let pid = child.id() as libc::pid_t;
        drop(child);
        assert_eq!(held(&stop), 0);

        // a reaped pid is no child of ours any more
        let mut status = 0;
        // SAFETY: status is a live local
        let found = unsafe { libc::waitpid(pid, &mut status, libc::WNOHANG) };
        assert_eq!((found, io::Error::last_os_error().raw_os_error()), (-1, Some(libc::ECHILD)));
    }

    #[test]
    fn full_table_refuses_a_child() {
        let stop = Stop::new();
        for slot in &stop.children {
            slot.store(CLAIMED, SeqCst);
        }
        let error = stop.spawn(Command::new("true").stdout(Stdio::null())).err().expect("no slot is free");
        assert!(error.to_string().contains(&format!("more than {SLOTS} children")), "{error}");
    }
}
