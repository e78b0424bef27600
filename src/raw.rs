use std::path::Path;

/// One analysis of an ngspice ASCII raw file.
#[derive(Debug, Clone, PartialEq)]
pub struct Plot {
    pub name: String,
    pub complex: bool,
    pub variables: Vec<String>,
    pub points: Vec<Vec<(f64, f64)>>, // (real, imaginary) for each variable
}

impl Plot {
    pub fn index(&self, variable: &str) -> Result<usize, String> {
        self.variables
            .iter()
            .position(|name| name.eq_ignore_ascii_case(variable))
            .ok_or_else(|| format!("plot '{}' has no vector {variable}", self.name))
    }

    /// A vector's value at one point, as (real, imaginary).
    pub fn value(&self, variable: &str, point: usize) -> Result<(f64, f64), String> {
        let column = self.index(variable)?;
        self.points
            .get(point)
            .map(|values| values[column])
            .ok_or_else(|| format!("plot '{}' has no point {point}", self.name))
    }
}

pub fn read(path: &Path) -> Result<Vec<Plot>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse(&text, &path.display().to_string())
}

fn number(text: &str) -> Option<f64> {
    text.trim().parse::<f64>().ok().filter(|value| value.is_finite())
}

fn pair(text: &str, complex: bool) -> Option<(f64, f64)> {
    if complex {
        let (real, imaginary) = text.split_once(',')?;
        Some((number(real)?, number(imaginary)?))
    } else {
        Some((number(text)?, 0.0))
    }
}

/// Every plot of an ASCII raw file, in the order written (`set appendwrite` adds one a run).
pub fn parse(text: &str, origin: &str) -> Result<Vec<Plot>, String> {
    let lines: Vec<&str> = text.lines().collect();
    let mut plots = Vec::new();
    let mut at = 0;
    while at < lines.len() {
        if lines[at].trim().is_empty() {
            at += 1;
            continue;
        }
        let (plot, next) = parse_plot(&lines, at, origin)?;
        plots.push(plot);
        at = next;
    }
    if plots.is_empty() {
        return Err(format!("{origin}: no plot"));
    }
    Ok(plots)
}

fn parse_plot(lines: &[&str], start: usize, origin: &str) -> Result<(Plot, usize), String> {
    let fail = |at: usize, why: &str| Err(format!("{origin}:{}: {why}", at + 1));

    // HEADER
    let mut name = None;
    let mut complex = None;
    let mut count = None;
    let mut points = None;
    let mut at = start;
    loop {
        let Some(line) = lines.get(at) else {
            return fail(at, "the file ends inside a header");
        };
        let Some((key, value)) = line.split_once(':') else {
            return fail(at, &format!("not a header line: {line}"));
        };
        let value = value.trim();
        match key.trim() {
            "Title" | "Date" | "Command" | "Option" => {}
            "Plotname" => name = Some(value.to_string()),
            "Flags" => complex = Some(value.split_whitespace().any(|flag| flag == "complex")),
            "No. Variables" => count = value.parse::<usize>().ok(),
            "No. Points" => points = value.parse::<usize>().ok(),
            "Variables" => break,
            _ => return fail(at, &format!("unknown header line: {line}")),
        }
        at += 1;
    }
    let (Some(name), Some(complex), Some(count), Some(points)) = (name, complex, count, points) else {
        return fail(at, "the header lacks Plotname, Flags, No. Variables or No. Points");
    };
    if count == 0 {
        return fail(at, "a plot with no variables");
    }

    // VARIABLES
    let mut variables = Vec::with_capacity(count);
    for index in 0..count {
        at += 1;
        let Some(line) = lines.get(at) else {
            return fail(at, "the file ends inside the variable list");
        };
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 3 || words[0].parse::<usize>() != Ok(index) {
            return fail(at, &format!("variable {index} expected: {line}"));
        }
        variables.push(words[1].to_string());
    }
    at += 1;
    match lines.get(at) {
        Some(line) if line.trim() == "Values:" => {}
        _ => return fail(at, "Values: expected after the variables"),
    }

    // VALUES
    let mut rows = Vec::with_capacity(points);
    for point in 0..points {
        let mut row = Vec::with_capacity(count);
        for index in 0..count {
            at += 1;
            while index == 0 && lines.get(at).is_some_and(|line| line.trim().is_empty()) {
                at += 1;
            }
            let Some(line) = lines.get(at) else {
                return fail(at, &format!("the file ends inside point {point}"));
            };
            let text = if index == 0 {
                let mut words = line.split_whitespace();
                if words.next().and_then(|word| word.parse::<usize>().ok()) != Some(point) {
                    return fail(at, &format!("point {point} expected: {line}"));
                }
                words.next().unwrap_or("")
            } else {
                line.trim()
            };
            let Some(value) = pair(text, complex) else {
                return fail(at, &format!("not a number: {line}"));
            };
            row.push(value);
        }
        rows.push(row);
    }
    Ok((Plot { name, complex, variables, points: rows }, at + 1))
}
