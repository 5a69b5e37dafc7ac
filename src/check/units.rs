use crate::geometry::Rect;

/// Nanometres as microns with three decimals, keeping the sign.
pub fn microns(nanometres: i64) -> String {
    let sign = if nanometres < 0 { "-" } else { "" };
    let size = nanometres.abs();
    format!("{sign}{}.{:03}", size / 1000, size % 1000)
}

pub fn square_microns(square_nanometres: i64) -> String {
    format!("{:.6}", square_nanometres as f64 / 1e6)
}

/// A rectangle by its lower-left and upper-right corners in microns.
pub fn place(rect: &Rect) -> String {
    format!(
        "({}, {}) to ({}, {}) um",
        microns(rect.x0),
        microns(rect.y0),
        microns(rect.x1),
        microns(rect.y1)
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn microns_keep_their_sign() {
        assert_eq!(microns(202_390), "202.390");
        assert_eq!(microns(-500), "-0.500");
        assert_eq!(microns(5), "0.005");
    }

    #[test]
    fn place_gives_both_corners() {
        assert_eq!(place(&Rect::new(-270, 0, 1_500, 20_005)), "(-0.270, 0.000) to (1.500, 20.005) um");
    }
}
