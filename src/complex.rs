use std::ops::{Add, AddAssign, Div, Mul, Neg, Sub, SubAssign};

#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const ZERO: Complex = Complex { re: 0.0, im: 0.0 };

    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn norm_sqr(self) -> f64 {
        self.re * self.re + self.im * self.im
    }

    pub fn abs(self) -> f64 {
        self.norm_sqr().sqrt()
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(self.re * other.re - self.im * other.im, self.re * other.im + self.im * other.re)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        let scale = other.norm_sqr();
        Complex::new((self.re * other.re + self.im * other.im) / scale, (self.im * other.re - self.re * other.im) / scale)
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

impl AddAssign for Complex {
    fn add_assign(&mut self, other: Complex) {
        *self = *self + other;
    }
}

impl SubAssign for Complex {
    fn sub_assign(&mut self, other: Complex) {
        *self = *self - other;
    }
}

/// Solves a x = b by Gaussian elimination with partial pivoting. `a` is n by n, row major.
pub fn solve(mut a: Vec<Complex>, mut b: Vec<Complex>) -> Result<Vec<Complex>, String> {
    let n = b.len();
    if a.len() != n * n {
        return Err(format!("a {}-entry matrix for {n} unknowns", a.len()));
    }
    for column in 0..n {
        let pivot = (column..n).max_by(|&i, &j| a[i * n + column].abs().total_cmp(&a[j * n + column].abs())).expect("a column has rows");
        if a[pivot * n + column].abs() == 0.0 {
            return Err(format!("singular matrix at unknown {column}"));
        }
        if pivot != column {
            for k in 0..n {
                a.swap(pivot * n + k, column * n + k);
            }
            b.swap(pivot, column);
        }
        let head = a[column * n + column];
        for row in column + 1..n {
            let factor = a[row * n + column] / head;
            if factor == Complex::ZERO {
                continue;
            }
            for k in column..n {
                let value = a[column * n + k];
                a[row * n + k] -= factor * value;
            }
            let value = b[column];
            b[row] -= factor * value;
        }
    }
    let mut x = vec![Complex::ZERO; n];
    for row in (0..n).rev() {
        let mut sum = b[row];
        for k in row + 1..n {
            sum -= a[row * n + k] * x[k];
        }
        x[row] = sum / a[row * n + row];
    }
    Ok(x)
}
