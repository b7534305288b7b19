use std::fmt::Write;

/// One wire of a sample net
pub struct Wire {
    pub net: String,
    /// driver cell, e.g. sky130_fd_sc_hd__buf_1
    pub driver: String,
    /// receiver cell
    pub receiver: String,
}

/// Structural netlist of buffered wires, victim first.
/// Wire W runs from W_in through W_drv onto net W, then through W_rcv to W_out.
pub fn verilog(top: &str, wires: &[Wire]) -> String {
    let inputs: Vec<String> = wires.iter().map(|wire| format!("{}_in", wire.net)).collect();
    let outputs: Vec<String> = wires.iter().map(|wire| format!("{}_out", wire.net)).collect();
    let ports: Vec<&str> = inputs.iter().chain(&outputs).map(String::as_str).collect();

    let mut text = String::new();
    let _ = writeln!(text, "module {top} (");
    let _ = writeln!(text, "  {}", ports.join(",\n  "));
    let _ = writeln!(text, ");");

    // ports and nets
    for port in &inputs {
        let _ = writeln!(text, "  input {port};");
    }
    for port in &outputs {
        let _ = writeln!(text, "  output {port};");
    }
    text.push('\n');
    for wire in wires {
        let _ = writeln!(text, "  wire {};", wire.net);
    }

    // buffers
    for wire in wires {
        let net = &wire.net;
        text.push('\n');
        let _ = writeln!(text, "  {} {net}_drv (.A({net}_in), .X({net}));", wire.driver);
        let _ = writeln!(text, "  {} {net}_rcv (.A({net}), .X({net}_out));", wire.receiver);
    }
    let _ = writeln!(text, "endmodule");
    text
}

/// the cell of an instance, read back from a netlist that verilog wrote
pub fn instance_cell(text: &str, instance: &str) -> Option<String> {
    text.lines().find_map(|line| {
        let mut words = line.split_whitespace();
        let (cell, name, connections) = (words.next()?, words.next()?, words.next()?);
        (name == instance && connections.starts_with("(.")).then(|| cell.to_string())
    })
}
