use anyhow::{bail, Context, Result};
use std::fs::File;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, Command, Stdio};
use std::sync::mpsc::{channel, Receiver};

/// One ngspice process in pipe mode, fed commands and read back up to a marker line, so that
/// every run of a corner shares one session and its model loading.
pub struct Session {
    child: Child,
    input: ChildStdin,
    lines: Receiver<String>,
    log: File,
    pub log_path: PathBuf,
    batches: usize,
    pub runs: usize,
}

impl Session {
    pub fn start(run: &Path) -> Result<Session> {
        crate::devices::characterise::ngspice_version()?;
        // one pipe for both streams, so that an error stays in order with the marker after it
        let mut child = Command::new("sh")
            .args(["-c", "exec ngspice -p 2>&1"])
            .current_dir(run)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::null())
            .spawn()
            .context("cannot start ngspice")?;
        let input = child.stdin.take().context("ngspice has no input pipe")?;
        let output = child.stdout.take().context("ngspice has no output pipe")?;
        let (sender, lines) = channel();
        std::thread::spawn(move || {
            for line in BufReader::new(output).lines() {
                let Ok(line) = line else { break };
                if sender.send(line).is_err() {
                    break;
                }
            }
        });
        let log_path = run.join("ngspice.log");
        let log = File::create(&log_path).with_context(|| format!("cannot write {}", log_path.display()))?;
        Ok(Session { child, input, lines, log, log_path, batches: 0, runs: 0 })
    }

    /// Sends the commands and returns what ngspice printed for them.
    pub fn send(&mut self, commands: &[String]) -> Result<String> {
        self.batches += 1;
        let marker = format!("anrc_batch_{}_done", self.batches);
        let mut text = commands.join("\n");
        text.push_str(&format!("\necho {marker}\n"));
        writeln!(self.log, "{}", text.lines().map(|line| format!("> {line}")).collect::<Vec<_>>().join("\n"))?;
        self.input.write_all(text.as_bytes()).and_then(|_| self.input.flush()).with_context(|| format!("ngspice stopped reading commands, see {}", self.log_path.display()))?;

        let mut printed = String::new();
        loop {
            let Ok(line) = self.lines.recv() else {
                writeln!(self.log, "{printed}")?;
                bail!("ngspice ended before it answered, see {}: {}", self.log_path.display(), crate::cache::last_line(&printed));
            };
            if line.trim() == marker {
                break;
            }
            printed.push_str(&line);
            printed.push('\n');
        }
        write!(self.log, "{printed}")?;
        Ok(printed)
    }

    pub fn finish(mut self) -> Result<()> {
        let _ = self.input.write_all(b"quit\n");
        let _ = self.input.flush();
        drop(self.input);
        let status = self.child.wait().context("ngspice did not end")?;
        while let Ok(line) = self.lines.try_recv() {
            writeln!(self.log, "{line}")?;
        }
        if !status.success() {
            bail!("ngspice ended with {status}, see {}", self.log_path.display());
        }
        Ok(())
    }
}
