use std::collections::BTreeMap;

/// Figures printed as "name = number", one to a line. Other lines are ignored, but a line
/// that names a figure with something other than a number is an error, as is a name given twice.
pub fn parse(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut figures = BTreeMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim();
        if name.is_empty()
            || !name
                .chars()
                .all(|character| character.is_ascii_alphanumeric() || character == '_')
        {
            continue;
        }
        let value = value.trim();
        let number: f64 = value
            .parse()
            .map_err(|_| format!("figure {name} reads '{value}', not a number"))?;
        if !number.is_finite() {
            return Err(format!("figure {name} is {value}"));
        }
        if figures.insert(name.to_string(), number).is_some() {
            return Err(format!("figure {name} is printed twice"));
        }
    }
    Ok(figures)
}

pub fn figure(figures: &BTreeMap<String, f64>, name: &str) -> Result<f64, String> {
    figures
        .get(name)
        .copied()
        .ok_or_else(|| format!("no figure named {name}"))
}

/// Checks that a measured figure lies within a relative tolerance of the reported one.
pub fn agree(name: &str, reported: f64, measured: f64, tolerance: f64) -> Result<f64, String> {
    if !(reported.is_finite() && measured.is_finite()) || reported == 0.0 {
        return Err(format!("{name}: cannot compare {reported} with {measured}"));
    }
    let error = (measured - reported) / reported;
    if error.abs() > tolerance {
        return Err(format!(
            "{name}: reported {reported}, measured {measured}, {:.2}% apart against {:.2}% allowed",
            error * 100.0,
            tolerance * 100.0
        ));
    }
    Ok(error)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_named_numbers_and_skips_other_lines() {
        let text = "Circuit: caps\nci_ff = 2.79e4\nNote: something = here\n  cf_ff =  279.6  \n";
        let figures = parse(text).unwrap();
        assert_eq!(figures.len(), 2);
        assert_eq!(figure(&figures, "ci_ff").unwrap(), 27_900.0);
        assert_eq!(figure(&figures, "cf_ff").unwrap(), 279.6);
    }

    #[test]
    fn garbled_number_fails() {
        assert!(parse("ci_ff = 2.79e4x\n").is_err());
        assert!(parse("ci_ff = \n").is_err());
        assert!(parse("ci_ff = nan\n").is_err());
    }

    #[test]
    fn repeated_figure_fails() {
        assert!(parse("ci_ff = 1\nci_ff = 2\n").is_err());
    }

    #[test]
    fn missing_figure_fails() {
        let figures = parse("ci_ff = 1\n").unwrap();
        assert!(figure(&figures, "cf_ff").is_err());
    }

    #[test]
    fn tolerance_edge_in_both_directions() {
        assert!(agree("c", 100.0, 100.9, 0.01).is_ok());
        assert!(agree("c", 100.0, 101.1, 0.01).is_err());
        assert!(agree("c", 100.0, 99.1, 0.01).is_ok());
        assert!(agree("c", 100.0, 98.9, 0.01).is_err());
        assert!(agree("c", 100.0, 200.0, 0.01).is_err());
        assert!(agree("c", 100.0, 50.0, 0.01).is_err());
        assert!(agree("c", 0.0, 50.0, 0.01).is_err());
    }
}
