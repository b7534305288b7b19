use anyhow::{bail, Result};

/// Liberty group, in file order
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Group {
    pub kind: String,
    pub arguments: Vec<String>,
    pub attributes: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
    pub line: usize,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&[String]> {
        self.attributes.iter().find(|(key, _)| key == name).map(|(_, values)| values.as_slice())
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn tokens(file: &str, text: &str) -> Result<Vec<(Token, usize)>> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    let mut line = 1;
    while let Some(next) = chars.next() {
        match next {
            '\n' => line += 1,
            next if next.is_whitespace() => {}

            // a line continuation
            '\\' => {
                while chars.peek().is_some_and(|next| *next != '\n' && next.is_whitespace()) {
                    chars.next();
                }
                if chars.next() != Some('\n') {
                    bail!("{file}: line {line}: a backslash that does not end the line");
                }
                line += 1;
            }
            '/' if chars.peek() == Some(&'*') => {
                let opened = line;
                chars.next();
                let mut previous = ' ';
                loop {
                    match chars.next() {
                        Some('/') if previous == '*' => break,
                        Some(next) => {
                            if next == '\n' {
                                line += 1;
                            }
                            previous = next;
                        }
                        None => bail!("{file}: the comment opened on line {opened} is never closed"),
                    }
                }
            }
            '"' => {
                let opened = line;
                let mut string = String::new();
                loop {
                    match chars.next() {
                        Some('"') => break,
                        Some('\\') if chars.peek() == Some(&'\n') => {}
                        Some(next) => {
                            if next == '\n' {
                                line += 1;
                            }
                            string.push(next);
                        }
                        None => bail!("{file}: the string opened on line {opened} is never closed"),
                    }
                }
                tokens.push((Token::Text(string), opened));
            }
            '(' | ')' | '{' | '}' | ':' | ';' | ',' => tokens.push((Token::Mark(next), line)),
            _ => {
                let mut word = next.to_string();
                while let Some(&next) = chars.peek() {
                    if next.is_whitespace() || "(){}:;,\"\\".contains(next) {
                        break;
                    }
                    word.push(next);
                    chars.next();
                }
                tokens.push((Token::Word(word), line));
            }
        }
    }
    Ok(tokens)
}

fn describe(token: Option<&(Token, usize)>) -> String {
    match token {
        Some((Token::Word(word), _)) => word.clone(),
        Some((Token::Text(text), _)) => format!("\"{text}\""),
        Some((Token::Mark(mark), _)) => mark.to_string(),
        None => "the end of the file".to_string(),
    }
}

fn statements(file: &str, tokens: &[(Token, usize)], at: &mut usize, group: &mut Group, top: bool) -> Result<()> {
    loop {
        let (name, line) = match tokens.get(*at) {
            Some((Token::Mark('}'), line)) if top => bail!("{file}: line {line}: a }} closes no group"),
            Some((Token::Mark('}'), _)) => {
                *at += 1;
                return Ok(());
            }
            Some((Token::Word(name), line)) => (name.clone(), *line),
            None if top => return Ok(()),
            None => bail!("{file}: group {} opened on line {} is never closed, so the file is cut short", group.kind, group.line),
            Some((_, line)) => bail!("{file}: line {line}: {} where an attribute or a group begins", describe(tokens.get(*at))),
        };
        *at += 1;
        match tokens.get(*at) {
            Some((Token::Mark(':'), _)) => {
                *at += 1;
                let mut values = Vec::new();
                loop {
                    match tokens.get(*at) {
                        Some((Token::Word(value) | Token::Text(value), _)) => values.push(value.clone()),
                        Some((Token::Mark(';'), _)) => break,
                        _ => bail!("{file}: line {line}: attribute {name} ends in {}, not ;", describe(tokens.get(*at))),
                    }
                    *at += 1;
                }
                *at += 1;
                if values.is_empty() {
                    bail!("{file}: line {line}: attribute {name} has no value");
                }
                group.attributes.push((name, values));
            }
            Some((Token::Mark('('), _)) => {
                *at += 1;
                let mut arguments = Vec::new();
                loop {
                    match tokens.get(*at) {
                        Some((Token::Word(value) | Token::Text(value), _)) => arguments.push(value.clone()),
                        Some((Token::Mark(','), _)) => {}
                        Some((Token::Mark(')'), _)) => break,
                        _ => bail!("{file}: line {line}: {name} ( is closed by {}, not )", describe(tokens.get(*at))),
                    }
                    *at += 1;
                }
                *at += 1;
                match tokens.get(*at) {
                    Some((Token::Mark('{'), _)) => {
                        *at += 1;
                        let mut inner = Group { kind: name, arguments, line, ..Group::default() };
                        statements(file, tokens, at, &mut inner, false)?;
                        group.groups.push(inner);
                    }
                    Some((Token::Mark(';'), _)) => {
                        *at += 1;
                        group.attributes.push((name, arguments));
                    }
                    _ => bail!("{file}: line {line}: {name} (...) is followed by {}, not {{ or ;", describe(tokens.get(*at))),
                }
            }
            _ => bail!("{file}: line {line}: {name} is followed by {}, not : or (", describe(tokens.get(*at))),
        }
    }
}

/// the library group of a Liberty file
pub fn read_liberty(file: &str, text: &str) -> Result<Group> {
    let tokens = tokens(file, text)?;
    let mut top = Group { kind: "file".to_string(), ..Group::default() };
    statements(file, &tokens, &mut 0, &mut top, true)?;
    match (top.groups.as_slice(), top.attributes.as_slice()) {
        ([library], []) if library.kind == "library" => Ok(top.groups.remove(0)),
        _ => bail!("{file}: the file is not one library group (it has no library group, or more than one group)"),
    }
}
